[[bench]]
name = "mc_hv_aoi21_1"
cell = "hv_aoi21_1"
command = "tclsh study/run.tcl hv_aoi21_1 --signoff --mc --sequence study/mc/hv_aoi21_1.txt --period 1.4 --max-step 20p"

[[bench]]
name = "mc_hv_fa_mirror_1"
cell = "hv_fa_mirror_1"
command = "tclsh study/run.tcl hv_fa_mirror_1 --signoff --mc --sequence study/mc/hv_fa_mirror_1.txt --period 1.5 --max-step 10p"
