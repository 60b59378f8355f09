* models_without_ss: corner sections for tt and ff only
.lib mos_tt
.endl mos_tt
.lib mos_ff
.endl mos_ff
