* ------------------------------------------------------------------------------------------------
* outbuf: unity-gain output buffer into the readout bus, lvt NMOS input pair, Miller-compensated
* ------------------------------------------------------------------------------------------------
* Drives the readout bus (5 kOhm switch then 2 pF, no DC load); input 0.65..1.45 V; used for PK_OUT and TAC_OUT
* bias: 1 uA into the pin, terminated in Mb0; tail 1.5 uA, output stage 3 uA: 4.5 uA nominal (5.0..5.7 uA over 0.65..1.45 V)
.subckt outbuf in out bias vdd vss
XMb0 bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias diode, 1 uA; L=2 like its mirrors
XMt tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail 1.5 uA: gm1 for about 2.5 MHz unity gain with Cc, rising slew I/Cc about 2.6 V/us
XM1 n1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input (+); lvt, weak inversion: low Vgs for 0.65 V input, L=2 for gain and matching
XM2 n2 out tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ feedback input (-), matched to M1
XMl2 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, lvt: drains stay high so M1 is saturated at 1.45 V in
XMl1 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror output, matched to Ml2
XMo out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ output PMOS, 4x the load's W at 4x its current: small systematic offset; sources far more than the sink for rising steps
XMs out bias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ output sink 3 uA: falling slew about 1.2 V/us into the 2 pF bus
XRz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 80 kOhm >> 1/gm(Mo): Miller zero in the left half plane near the output pole (pm about 70 deg)
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ Cc about 0.58 pF, bottom plate on out (low impedance)
Cw_out out vss 5f $ estimated wire load
.ends outbuf
