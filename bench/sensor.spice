* Donqs bench sensor: electrode, leakage and charge injection

* charge = cinj x (step of vq); vq is a bench source stepped with a 1 ns edge
* The leakage turns on at leak_on, after the sequencer has closed S1: at the operating
* point every phase is low, so S1 is open and 1 nA would have no DC path.
.subckt sensor in vss vq cinj=50f rsource=1k ileak=1n leak_on=0.3u
Celectrode in vss 10p
Ileak vss in pwl(0 0 {leak_on} 0 {leak_on + 0.1u} {ileak})
Rsource vq injection {rsource}
Cinjection injection in {cinj}
.ends sensor
