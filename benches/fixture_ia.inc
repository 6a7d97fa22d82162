* Lilbeat whole-amplifier fixture: supplies, reference, sources and load

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* reference at AVDD/2 through 10 ohm
VREF refs 0 {vdd/2}
RREF refs ref 10

* electrodes: 10 kOhm source each
RSP inps inp 10k
RSN inns inn 10k

* load: 20 pF in parallel with 1 MOhm
CLOAD out 0 20p
RLOAD out 0 1meg

XCORE avdd 0 dvdd inp inn ref out bias_en rel lilbeat_core
