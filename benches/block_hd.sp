block_hd: HD2 and HD3 of one OTA and of one buffer alone, 50 mV peak at 20 MHz
.include ../ip/ifp_ota.sp
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp

.param vdd=1.8

* supply, references and a stiff 0.9 V
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
iref_ota vdd iref_ota 10u
iref_buf vdd iref_buf 10u
vcm vcm 0 0.9

* one bias block each, so that neither block disturbs the other's lines
rref_ota refsrc vref_ota 1k
xbias_ota vdd 0 iref_ota vref_ota ovcm1 ovcm2 ovbn ovbp ovcn ovcp ifp_bias
rref_buf refsrc vref_buf 1k
xbias_buf vdd 0 iref_buf vref_buf bvcm1 bvcm2 bvbn bvbp bvcn bvcp ifp_bias

* OTA: tone on inp, inn on the stiff 0.9 V, output current read by a 0 V source to 0.9 V
vota inp vcm dc 0 sin(0 50m 20e6)
xota vdd 0 inp vcm oout ovbn ovcn ovcp ifp_ota
viout oout vcm 0
cota oout 0 0.2p

* buffer: tone through R1' from 0.9 V, loaded as the filter's output
vbuf bsrc vcm dc 0 sin(0 50m 20e6)
rbuf bsrc bin 2.82k
xbuf vdd 0 bin bout vcm bvbp ifp_buf
rload bout vcm 20k
cload bout 0 1p

.control
set num_threads=1
save i(viout) v(bout)

* The buffer's gate coupling settles in about 0.5 us, so the record is the last 10 periods of 3 us
tran 0.05n 3u 2.5u 0.05n
linearize i(viout) v(bout)

* Fourier sums over exactly 10 periods: the last sample starts period 11 and is dropped
let last = length(time) - 2
let phase = 2*pi*20e6*(time[0,last] - time[0])
let iota = i(viout)[0,last]
let vbuf = v(bout)[0,last]

let ota_h1 = 2*sqrt(mean(iota*cos(phase))^2 + mean(iota*sin(phase))^2)
let ota_h2 = 2*sqrt(mean(iota*cos(2*phase))^2 + mean(iota*sin(2*phase))^2)
let ota_h3 = 2*sqrt(mean(iota*cos(3*phase))^2 + mean(iota*sin(3*phase))^2)
let buf_h1 = 2*sqrt(mean(vbuf*cos(phase))^2 + mean(vbuf*sin(phase))^2)
let buf_h2 = 2*sqrt(mean(vbuf*cos(2*phase))^2 + mean(vbuf*sin(2*phase))^2)
let buf_h3 = 2*sqrt(mean(vbuf*cos(3*phase))^2 + mean(vbuf*sin(3*phase))^2)

let ota_hd2_dbc = 20*log10(ota_h2/ota_h1)
let ota_hd3_dbc = 20*log10(ota_h3/ota_h1)
let buf_hd2_dbc = 20*log10(buf_h2/buf_h1)
let buf_hd3_dbc = 20*log10(buf_h3/buf_h1)
let ota_iout_ua = 1e6*ota_h1
let buf_vout_mv = 1e3*buf_h1
print ota_hd2_dbc ota_hd3_dbc buf_hd2_dbc buf_hd3_dbc ota_iout_ua buf_vout_mv
.endc
.end
