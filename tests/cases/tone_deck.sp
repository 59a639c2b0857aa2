tone deck for the tone post step
.param tone_bin=9 lead_in=256 record=8192 band=40000
.end
