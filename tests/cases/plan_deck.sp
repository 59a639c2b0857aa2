plan deck for the impedance post step
.param f_low=40000 f_high=290170 f_down=10000
.param excitation=0.01 sample=22000 lead_in=256 record=2048
.end
