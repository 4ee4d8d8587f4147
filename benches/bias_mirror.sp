* rostank bias mirror bench: each output current into its next stage
* ----------------------------------------------------------------------
* bias_mirror.sp  bias block output currents against their design values
* ----------------------------------------------------------------------

.include ../spice/rostank_inductor.spice

* supply, bias pin and static inputs
vdd      vdd          0            {vdd}
iibias   vdd          ibias        20u
ribias   vdd          ibias        100meg
vref     vref_source  0            0.8
rvref    vref_source  vref         10k
vpd      pd_source    0            0
rpd      pd_source    pd           10k
vtuning  vtune_source 0            0.7
rtuning  vtune_source vtune        1k

xbias    vdd 0 ibias pd ibias_ldo_out ibias_core_out ibias_cml_out rostank_bias

* Each output feeds its own block through a 0 V source that reads its
* current: the regulator, the core through its bias pin, and the CML
* divider on the tank
vldo     ibias_ldo_out  ibias_ldo  0
vcore    ibias_core_out ibias_core 0
vcml     ibias_cml_out  ibias_cml  0
xldo     vdd 0 vref ibias_ldo pd vreg feedback feedback rostank_ldo
xvco     vreg 0 ibias_core tankp tankn bankp bankn 0 0 0 0 vtune rostank_vco
xcoil    tankp tankn rostank_inductor
xtrunk   tankp tankn bankp bankn rostank_trunk
xcml     vdd 0 vreg ibias_cml pd tankp tankn out2p out2n out2qp out2qn rostank_cml_div2

.control
set num_threads=1
save vldo#branch vcore#branch vcml#branch v(vreg) v(ibias)

* The currents are static, so one operating point serves. A run whose
* regulator did not settle near 1.45 V prints no figure.
op

* design values: 20 uA in, mirrored 1:1 onto the pmos reference's two
* W 40 units, so 10 uA a unit; one unit to the regulator, twenty-one to
* the core, two to the divider
let design_ldo  = 10e-6
let design_core = 210e-6
let design_cml  = 20e-6
let current_ldo  = vldo#branch
let current_core = vcore#branch
let current_cml  = vcml#branch
.include mirror_error.inc
let vreg_level = v(vreg)

if (vreg_level > 1.3) & (vreg_level < 1.6)
  let ibias_ldo_ua  = 1e6*current_ldo
  let ibias_core_ua = 1e6*current_core
  let ibias_cml_ua  = 1e6*current_cml
  echo "ibias_ldo_ua = $&ibias_ldo_ua"
  echo "ibias_core_ua = $&ibias_core_ua"
  echo "ibias_cml_ua = $&ibias_cml_ua"
  echo "current_error_pct = $&current_error_pct"
  echo "vreg_v = $&vreg_level"
else
  echo "vreg at $&vreg_level V: the operating point is not the working one, so no current is printed"
end
.endc

.end
