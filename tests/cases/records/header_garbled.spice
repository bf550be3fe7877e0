* tt
.temp hot
