* kit case: a section that includes a missing file and one without its end
.lib tt
.include continuous/missing.spice
.endl tt

.lib ss
.include continuous/missing.spice
