* bias -- self-biased constant-gm reference (beta multiplier on res_high_po), Kazan-Anode
* Eight cascoded PMOS mirror outputs, each sourcing a nominal 1 uA into a block's bias pin,
* where the block ends it in its own diode-connected NMOS.
* Core: MN1 (1x) and MN2 (4x) share gate vn; RS in MN2's source takes dVgs, so
* I = 2/(beta*RS^2)*(1-1/sqrt(4))^2 in strong inversion, ~ n*VT*ln4/RS in weak; RS length set
* by simulation for 1 uA at tt. PMOS side is a cascoded mirror (gate vpc), the same stack as
* each output, so the core copies its own current at the outputs' Vsd and holds over vdd.
* Start-up: MSU (vp -> vn) conducts while vn is low; MX pulls its gate low once the core runs,
* MPU1..4 (long, gate at vss) are the weak pull-up of that gate (~0.1 uA standing).
.subckt bias vdd vss o_csa o_shp o_blh o_disc o_pkd o_pkbuf o_tacbuf o_tac
* --- core
XMN1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x diode; L=4 for output resistance and matching
XMN2 vp vn rs vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 4x MN1 (K=4): the Vgs difference appears across RS
XRS rs vss vss sky130_fd_pr__res_high_po w=1 l=242 $ ~80 kOhm sets ~1 uA at tt with the start-up leak (constant gm: I ~ 1/(mu*R^2))
XMP1 p1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core mirror top, same as each output top
XMC1 vn vpc p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: gives MP1 the outputs' Vsd
XMP2 p2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror reference (wide-swing diode: gate on MC2's drain)
XMC2 vp vpc p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of the reference
* --- cascode gate bias: 1x copy of the core current into a weak PMOS diode
XMN3 vpc vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x copy of MN1's current
XMPB vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode: Vsg(MPB) > Vsg(MC)+Vdsat(MP), keeps tops saturated: Vsd 0.24 V against Vdsat 0.13 V at ss_cold, 0.38 against 0.20 V at ff_hot (margin bench)
* --- start-up
XMSU vp su vn vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injects from vp into vn while vn ~ 0; off when su is low
XMX su vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls su low once vn rises (core running)
XMPU1 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up of su, 4 in series: ~0.1 uA standing
XMPU2 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up of su
XMPU3 su3 vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up of su
XMPU4 su vss su3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-up of su
XMLK1 lk1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak into vn, always on: six long PMOS in series, gate at vss (~40 nA at tt); with no zero-current operating point left, Newton finds the running one at ss_cold
XMLK2 lk2 vss lk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak, series device
XMLK3 lk3 vss lk2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak, series device
XMLK4 lk4 vss lk3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak, series device
XMLK5 lk5 vss lk4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak, series device
XMLK6 vn vss lk5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ start-up leak, series device
* --- outputs: cascoded copies of MP2/MC2, 1 uA each
XMPO0 po0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_csa, matches MP2
XMCO0 o_csa vpc po0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_csa: flat over 0.4..1.0 V
XMPO1 po1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_shp, matches MP2
XMCO1 o_shp vpc po1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_shp: flat over 0.4..1.0 V
XMPO2 po2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_blh, matches MP2
XMCO2 o_blh vpc po2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_blh: flat over 0.4..1.0 V
XMPO3 po3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_disc, matches MP2
XMCO3 o_disc vpc po3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_disc: flat over 0.4..1.0 V
XMPO4 po4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_pkd, matches MP2
XMCO4 o_pkd vpc po4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_pkd: flat over 0.4..1.0 V
XMPO5 po5 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_pkbuf, matches MP2
XMCO5 o_pkbuf vpc po5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_pkbuf: flat over 0.4..1.0 V
XMPO6 po6 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_tacbuf, matches MP2
XMCO6 o_tacbuf vpc po6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_tacbuf: flat over 0.4..1.0 V
XMPO7 po7 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output top for o_tac, matches MP2
XMCO7 o_tac vpc po7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output cascode for o_tac: flat over 0.4..1.0 V
Cw_vp vp vss 20f $ estimated wire load (gate line to eight outputs)
Cw_vpc vpc vss 20f $ estimated wire load
.ends bias
