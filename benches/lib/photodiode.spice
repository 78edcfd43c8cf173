* bench photodiode: kit junction diode of 20 fF at 0.5 V reverse (tt), with its photocurrent source
.subckt bench_photodiode diode vss iph=0 ton=0 tlen=0
* 4.25 um square n+ well-tie diode, 20.0 fF at 0.5 V reverse at tt
xd vss diode sky130_fd_pr__diode_pw2nd_05v5 area=18.1 perim=17.02
* photocurrent pulse, diode node to ground, with 20 ns edges
iph diode vss pulse(0 {iph} {ton} 20n 20n {tlen} 1)
.ends

* the same photodiode with its junction and photocurrent returned through meter, so a bench can
* count all the charge the pixel delivers, dark current at 125 C included
.subckt bench_photodiode_metered diode vss meter iph=0 ton=0 tlen=0
xd meter diode sky130_fd_pr__diode_pw2nd_05v5 area=18.1 perim=17.02
iph diode meter pulse(0 {iph} {ton} 20n 20n {tlen} 1)
.ends
