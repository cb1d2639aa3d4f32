* source impedance on iin: an OTA output, 10 Mohm in parallel with 0.2 pF
rsrc iin vref 10Meg
csrc iin 0 0.2p
vref vref 0 {0.6*vdd}

* load: next-stage OTAs as resistors on their own supply, lp and bp sensed through 0 V
vddl vddl 0 {vdd}
vsense lp lpl 0
xlp vddl 0 vcm lpl lpl iblp ota
iblp vddl iblp 0.375u
vsensebp bp bpl 0
xbp vddl 0 vcm bpl bpl ibbp ota
ibbp vddl ibbp 0.375u
