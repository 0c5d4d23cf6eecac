Kazan-Anode start-up bench: bias alone with its loads, supply ramp over 10 us, all nodes at 0
* The supply rises from 0 to vdd in 10 us; every node starts at 0 (uic). Each output feeds a
* block's bias termination, a diode-connected nfet_01v8 W=2 L=2. measure/startup.py gives the
* time from the start of the ramp after which the o_tac output stays within 5% of its final
* value (run to 60 us), and the start-up branch's current at the end.
.options num_threads=1 method=gear
vdd vdd 0 pwl(0 0 10u {vdd})
xb vdd 0 o1 o2 o3 o4 o5 o6 o7 o8 bias
xl1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl8 o8l o8l 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm o8 o8l 0
.save i(vm) i(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 2n 60u uic
let iout = i(vm)
let isup = -i(vdd)
wrdata startup.txt iout isup
.endc
.end
