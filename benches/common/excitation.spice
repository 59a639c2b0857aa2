* Electrode stand-in: a 22 kOhm sample from CE to WE, CE driven from the board
* The ammeter reads the electrode current; the source impedance is the board's 10 ohm.
.param sample=22000
vm_we we_sample we 0
rsample ce we_sample {sample}
rce ce_src ce 10
