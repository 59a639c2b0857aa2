plan deck for the impedance post step
.param f_low=30000 f_high=240000 f_down=20000
.param excitation=0.01 sample=22000 lead_in=256 record=2048
.end
