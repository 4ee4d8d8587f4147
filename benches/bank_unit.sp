bank unit capacitance and Q at 3.2 GHz
* ----------------------------------------------------------------------
* bank_unit.sp  on and off capacitance of one bank unit
* ----------------------------------------------------------------------
* The unit is bit 0 of the real bank, so its bias and drivers are those of
* the bank. Code 0 leaves all 15 units off and code 1 turns on bit 0 alone.
* The unit's step is the difference of the two admittances.

.include ../build/netlist/rostank_bank.leaf.spice

.param fmeas=3.2e9 tank_cm=0.66

* supplies and static pins
Vreg   vreg  0  1.45
Vcode0 c0s   0  0
Rcode0 c0s   c0 1k
Vlow   clow  0  0
Rlow   clow  cl 1k

* differential drive of the tank nodes at their common mode
Vp tankp 0 dc tank_cm ac 0.5
Vn tankn 0 dc tank_cm ac 0.5 180

Xbank vreg 0 tankp tankn cl cl cl c0 rostank_bank

.control
set num_threads=1
let omega = 2*pi*3.2e9

* all units off
alter Vcode0 dc=0
ac lin 1 3.2e9 3.2e9
let yoff = -i(Vp)
let c_bank_off = imag(yoff)/omega
let yoff_re = real(yoff)
let yoff_im = imag(yoff)

* bit 0 on
alter Vcode0 dc=1.8
ac lin 1 3.2e9 3.2e9
let yon = -i(Vp)
let ystep_re = real(yon) - ac1.yoff_re
let ystep_im = imag(yon) - ac1.yoff_im

let c_off = ac1.c_bank_off/15
let c_on  = ystep_im/omega + c_off
let ratio = c_on/c_off
let q_on  = (ystep_im + c_off*omega)/(ystep_re + ac1.yoff_re/15)
let c_off_ff = c_off*1e15
let c_on_ff  = c_on*1e15
let c_bank_off_ff = ac1.c_bank_off*1e15

echo "unit_c_on_ff = $&c_on_ff"
echo "unit_c_off_ff = $&c_off_ff"
echo "unit_on_off_ratio = $&ratio"
echo "unit_q_on = $&q_on"
echo "bank_c_off_ff = $&c_bank_off_ff"
.endc
.end
