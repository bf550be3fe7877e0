* capbank: trim bank capacitance and Q at 20 MHz
.include ../ip/ifp_capbank.sp

* bank at one code: 1 ohm drive sense, trim pins through 1k
.subckt bank_at_code drive vss p0 p1 p2 p3 p4 p5
rdrive drive sense 1
vsense sense top 0
xbank top vss vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank
rtrim0 p0 trim0 1k
rtrim1 p1 trim1 1k
rtrim2 p2 trim2 1k
rtrim3 p3 trim3 1k
rtrim4 p4 trim4 1k
rtrim5 p5 trim5 1k
.ends bank_at_code

vhigh high 0 {vdd}
vdrive drive 0 dc 0.9 ac 1

* codes, LSB first
xcode0  drive 0 0    0    0    0    0    0    bank_at_code
xcode4  drive 0 0    0    high 0    0    0    bank_at_code
xcode8  drive 0 0    0    0    high 0    0    bank_at_code
xcode26 drive 0 0    high 0    high high 0    bank_at_code
xcode54 drive 0 0    high high 0    high high bank_at_code
xcode59 drive 0 high high 0    high high high bank_at_code
xcode63 drive 0 high high high high high high bank_at_code

.control
ac lin 1 20meg 20meg
let omega = 2*pi*20e6
let y0 = i(v.xcode0.vsense)/v(xcode0.top)
let y4 = i(v.xcode4.vsense)/v(xcode4.top)
let y8 = i(v.xcode8.vsense)/v(xcode8.top)
let y26 = i(v.xcode26.vsense)/v(xcode26.top)
let y54 = i(v.xcode54.vsense)/v(xcode54.top)
let y59 = i(v.xcode59.vsense)/v(xcode59.top)
let y63 = i(v.xcode63.vsense)/v(xcode63.top)

let c_code0_pf = imag(y0)/omega*1e12
let c_code4_pf = imag(y4)/omega*1e12
let c_code8_pf = imag(y8)/omega*1e12
let c_code26_pf = imag(y26)/omega*1e12
let c_code54_pf = imag(y54)/omega*1e12
let c_code59_pf = imag(y59)/omega*1e12
let c_code63_pf = imag(y63)/omega*1e12
let q_code0 = imag(y0)/real(y0)
let q_code63 = imag(y63)/real(y63)

print c_code0_pf c_code4_pf c_code8_pf c_code26_pf c_code54_pf c_code59_pf c_code63_pf
print q_code0 q_code63
.endc

.end
