rfb-sized kit resistor alone: thermal noise against 4kTR
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 mismatch_factor=1 corner_factor=1 process_mc_factor=1
* the kit's typical corner, as the combined library lists it
.include PDK_MODELS/continuous/parameters_fet_tt.spice
.include PDK_MODELS/continuous/parameters_res_nom.spice
.include PDK_MODELS/continuous/parameters_cap_nom.spice
.include PDK_MODELS/continuous/models_global.spice
.include PDK_MODELS/continuous/models_fet.spice
.include PDK_MODELS/continuous/models_bjt.spice
.include PDK_MODELS/continuous/models_diodes.spice
.include PDK_MODELS/continuous/models_resistors.spice
.include PDK_MODELS/continuous/models_capacitors.spice
.include PDK_MODELS/corners/tt.spice
.include PDK_MODELS/rescap/res_typical__cap_typical.spice
.option num_threads=1
.temp 27
RESISTOR
vbias top 0 dc 1 ac 1
rfeed top node 1e15
itest 0 node dc 1u
.control
op
let r = v(node) / 1u
echo "r_ohm = $&r"
noise v(node) vbias lin 5 1k 100k
setplot noise1
let s = mean(onoise_spectrum)
echo "onoise_v = $&s"
.endc
.end
