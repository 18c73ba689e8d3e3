* kit case: a combined library with one model file
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/models_fet.spice
.endl tt_mm
