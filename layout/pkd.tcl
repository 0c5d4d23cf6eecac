# ------------------------------------------------------------------------------------------------
# pkd: the peak detector of cells/pkd.spice with its hold capacitor Ch, drawn from the kit's device
# generators. Magic in batch, from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/pkd.tcl
# writes pkd.gds into the working folder (make layout).
#
# Floor plan (y grows upwards):
#   channel A   m2 tracks: vdd rail on top, then the top row's source/drain nets
#   top row     PMOS (one n-well) and the long replica sinks Mip2/Mip; gates at the bottom of each device
#   channel B   m2 tracks: every gate net
#   bottom row  NMOS; gates at the top of each device
#   channel C   m2 tracks: the bottom row's source/drain nets, vss rail at the bottom
#   right       Rh in the top row, Ch (2 x 2 MIM units, bottom plates on vss) beside the rows
# Each terminal leaves its device on a vertical metal-1 stub that ends with a via on its net's m2
# track; a net used in two channels has a vertical m3 riser with a via2 on each of its tracks.
# Every stub, track and riser position is given below; nothing is searched for.
# ------------------------------------------------------------------------------------------------

set OUT pkd
set TOP pkd

# --- geometry helpers (um; the kit's grid is 5 nm) ---
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc up5 {v} { return [expr {ceil($v / 0.005 - 1e-6) * 0.005}] }
proc bx {x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um \
               [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
}
proc rect {layer x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; paint $layer }

cellname rename (UNNAMED) $TOP
load $TOP
snap internal

# --- vertical plan ---
set PITCH 0.6          ;# m2 track pitch: 0.32 track (via1 0.15 + 2 x 0.085) and 0.28 space
set TRK   0.32
set RAIL  0.8          ;# supply rails at the outer edges
set GAP   0.5          ;# from the last track to a row's guard rings
set DEVGAP 0.6         ;# between neighbouring guard rings: Magic keeps the generated cells apart

# Tracks of each channel, listed from the row outwards (first = nearest its row).
# Channel C lies under the bottom row, channel A over the top row; B between the rows: first the
# nets of the top row's gates alone, then the nets of gates in both rows, then those of the bottom
# row's gates alone, so a gate stub from above never passes one from below. Among the shared nets
# the order keeps stubs apart where gates of both rows stand one above the other (fb over x).
set TRACKS(C) {n1 n2 x y f1 f2 tail vdd vh sk bw ct c1 c2 e fb pf hldb qt qa s1 vcp pref}
# qa (the sink pair's node, it swings whenever vh stands above vin) goes last in B, far from hc
set TRACKS(B) {hc pref vpf vcp c1 c2 hldb fb e hld x pf trk y vcn vin bias vh c3 s1 qa}
# vh stays far from x here and in B: a fF between them is a right-half-plane zero at gm(Mh)/C,
# near the loop's crossover when Mh carries nA
set TRACKS(A) {f1 f2 x s2 y vpf hldb e c3 fb pf vcn s1 ipm vh vss}

# Channel C: vss rail at y 0, tracks above it.
set yC_rail [expr {$RAIL / 2}]
set i 0
foreach n $TRACKS(C) {
    set TY(C,$n) [expr {$RAIL + 0.3 + ($PITCH * ([llength $TRACKS(C)] - 1 - $i)) + $TRK / 2}]
    incr i
}
set TY(C,vss) $yC_rail
set NBOT [expr {$RAIL + 0.3 + $PITCH * [llength $TRACKS(C)] + $GAP}]  ;# bottom row's ring bottoms

# --- devices ---
# mos NAME MODEL W L NF XLEFT ORIENT: one generator call, guard ring (both sides carry metal 1
# for the bulk stub). ORIENT up: top row, ring tops aligned at PTOP, gate contacts below the
# channel; dn: bottom row, ring bottoms at NBOT, gate contacts above. The ring's left side stands
# DEVGAP right of XLEFT. Returns the ring's right x.
proc mos {name model w l nf xl orient} {
    global D
    set isp [string match pfet* $model]
    set gtp [expr {$isp ? 0.32 : 0.275}]
    set gy [expr {2 * [up5 [expr {($w + 0.13 + $gtp + 0.165 + 0.69) / 2}]]}]
    if {$orient eq "up"} {
        set y0 [expr {$::PTOP - $gy}]; set tc 0; set bc 1
    } else {
        set y0 $::NBOT; set tc 1; set bc 0
    }
    set xl [expr {$xl + $::DEVGAP}]
    bx $xl $y0 $xl $y0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 \
        topc $tc botc $bc viagl 100 viagr 100
    lassign [instance list abutment $name] ax0 ay0 ax1 ay1
    foreach v {ax0 ay0 ax1 ay1} { set $v [expr {[set $v] * 0.005}] }
    if {abs(($ay1 - $ay0) - $gy) > 0.001} { error "$name: ring height [expr {$ay1-$ay0}], expected $gy" }
    set D($name,cx) [expr {($ax0 + $ax1) / 2}]
    set D($name,cy) [expr {($ay0 + $ay1) / 2}]
    set D($name,gx) [expr {$ax1 - $ax0}]
    set D($name,gy) [expr {$ay1 - $ay0}]
    set D($name,x0) $ax0
    set D($name,x1) $ax1
    set D($name,y0) $ay0
    set D($name,y1) $ay1
    set D($name,w) $w
    set D($name,l) $l
    set D($name,nf) $nf
    set D($name,orient) $orient
    set D($name,p) [expr {$l + 0.29}]
    set D($name,isp) $isp
    # device centre: the generator moves it away from the gate contact by half the difference
    # of the poly contact's reach and the gate extension (0.155 um NMOS, 0.18 um PMOS)
    set dyc [expr {$isp ? 0.18 : 0.155}]
    if {$orient eq "up"} {
        set D($name,yd) [expr {$D($name,cy) + $dyc}]
        set D($name,yg) [expr {$D($name,yd) - ($w / 2.0 + $gtp)}]
    } else {
        set D($name,yd) [expr {$D($name,cy) - $dyc}]
        set D($name,yg) [expr {$D($name,yd) + ($w / 2.0 + $gtp)}]
    }
    return $ax1
}
# x of source/drain column K (0..nf) and of gate finger K (0..nf-1)
proc colx {name k} { global D; expr {$D($name,cx) + ($k - $D($name,nf) / 2.0) * $D($name,p)} }
proc gatex {name k} { global D; expr {$D($name,cx) + ($k + 0.5 - $D($name,nf) / 2.0) * $D($name,p)} }

# --- connections, drawn after placement ---
set STUBS {}     ;# {net channel x y_from}
set RISERS {}    ;# {net x channels}
proc chan_sd {name} { global D; expr {$D($name,orient) eq "up" ? "A" : "C"} }

# sd NAME NETS: net of each source/drain column, "-" for a column wired inside the device
proc sd {name nets} {
    global D STUBS
    if {[llength $nets] != $D($name,nf) + 1} { error "$name: [llength $nets] column nets for nf $D($name,nf)" }
    set k 0
    foreach n $nets {
        if {$n ne "-"} { lappend STUBS [list $n [chan_sd $name] [colx $name $k] $D($name,cy)] }
        incr k
    }
}
# gate NAME NET ?FINGER?: a metal-1 strap over all gate contacts, one stub into channel B
proc gate {name net {finger 0}} {
    global D STUBS
    set hw [expr {max($D($name,l) - 0.16, 0.17) / 2 + 0.06}]
    set yg $D($name,yg)
    if {$D($name,nf) > 1} {
        rect metal1 [expr {[gatex $name 0] - $hw}] [expr {$yg - 0.115}] \
                    [expr {[gatex $name [expr {$D($name,nf) - 1}]] + $hw}] [expr {$yg + 0.115}]
    }
    lappend STUBS [list $net B [gatex $name $finger] $yg]
}
# bulk NAME: the guard ring's left side to the supply track of the device's source/drain channel
proc bulk {name} {
    global D STUBS
    set net [expr {$D($name,isp) ? "vdd" : "vss"}]
    lappend STUBS [list $net [chan_sd $name] $D($name,x0) $D($name,cy)]
}
# diode NAME K: column K joined to the gate contact inside the device (a diode-connected device)
# rh XLEFT: the series resistor (vh on its upper terminal, hc on its lower), ring top at PTOP.
# The generator's terminals: metal 1 from 1.045 to 3.15 um either side of the centre for l = 2.2.
proc rh {xl} {
    global D STUBS
    set gy 7.49
    set xl [expr {$xl + $::DEVGAP}]
    bx $xl [expr {$::PTOP - $gy}] $xl [expr {$::PTOP - $gy}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rh l 2.2 guard 1 viagl 100 viagr 100
    lassign [instance list abutment Rh] ax0 ay0 ax1 ay1
    foreach v {ax0 ay0 ax1 ay1} { set $v [expr {[set $v] * 0.005}] }
    if {abs(($ay1 - $ay0) - $gy) > 0.001} { error "Rh: ring height [expr {$ay1-$ay0}], expected $gy" }
    set cx [expr {($ax0 + $ax1) / 2}]
    set cy [expr {($ay0 + $ay1) / 2}]
    foreach {k v} [list cx $cx cy $cy x0 $ax0 x1 $ax1 y0 $ay0 y1 $ay1 isp 0 orient up] { set D(Rh,$k) $v }
    lappend STUBS [list vh A $cx [expr {$cy + 2.1}]]
    lappend STUBS [list hc B $cx [expr {$cy - 2.1}]]
    lappend STUBS [list vss A $ax0 $cy]
    return $ax1
}
proc diode {name k} {
    global D
    set x [colx $name $k]
    set yg $D($name,yg)
    set xg [gatex $name [expr {$k == 0 ? 0 : $k - 1}]]
    rect metal1 [expr {$x - 0.115}] $D($name,yd) [expr {$x + 0.115}] [expr {$yg + ($yg < $D($name,yd) ? -0.115 : 0.115)}]
    rect metal1 [expr {min($x, $xg) - 0.115}] [expr {$yg - 0.115}] [expr {max($x, $xg) + 0.115}] [expr {$yg + 0.115}]
}
# tie NAME: a dummy's gate joined to its guard ring (the supply) inside the device
proc tie {name} {
    global D
    set yg $D($name,yg)
    rect metal1 [expr {$D($name,x0) - 0.115}] [expr {$yg - 0.115}] [gatex $name 0] [expr {$yg + 0.115}]
}
proc dummy {name} {
    global D
    set net [expr {$D($name,isp) ? "vdd" : "vss"}]
    set nets {}
    for {set k 0} {$k <= $D($name,nf)} {incr k} { lappend nets $net }
    sd $name $nets
    tie $name
    bulk $name
}

# ================================================================================================
# Bottom row (NMOS, gates up). Left to right: bias, replica-stack partners, tail, input pair,
# clamps, mirror cascodes, mirror; then the PF comparator's pair and tail, its NMOS mirror and
# inverters under the comparator's loads in the top row (its nodes c1, c2, c3, ct, e, fb and pf
# stay within about 25 um); then the tracking sinks.
# ================================================================================================
set x 2.0
# bias diode and mirrors (lvt, L=2)
set x [mos Mb0  nfet_01v8_lvt 4 2 1 $x dn];      sd Mb0 {vss -};   gate Mb0 bias; diode Mb0 1; bulk Mb0
set x [mos Mpr  nfet_01v8_lvt 2 2 1 $x dn];      sd Mpr {vss pref}; gate Mpr bias; bulk Mpr
set x [mos Mcpn nfet_01v8_lvt 2 2 1 $x dn];      sd Mcpn {vss vcp}; gate Mcpn bias; bulk Mcpn
# (Mcn, the cascode bias diode, sits at the row's end: its L 16 would move the comparator away
# from its loads above; this gap keeps every device after it where the row was drawn)
set x [expr {$x + 10.03}]
# tail: 8 fingers of 5.5 um
set x [mos Mt   nfet_01v8_lvt 5.5 2 8 $x dn];    sd Mt {vss tail vss tail vss tail vss tail vss}; gate Mt bias 3; bulk Mt
# input pair M1/M2: two 4 um units each, common centroid A B B A between dummies
set x [mos Dp1  nfet_01v8_lvt 4 0.3 1 $x dn];    dummy Dp1
set x [mos M1a  nfet_01v8_lvt 4 0.3 1 $x dn];    sd M1a {tail f1}; gate M1a vin; bulk M1a
set x [mos M2a  nfet_01v8_lvt 4 0.3 1 $x dn];    sd M2a {tail f2}; gate M2a vh;  bulk M2a
set x [mos M2b  nfet_01v8_lvt 4 0.3 1 $x dn];    sd M2b {tail f2}; gate M2b vh;  bulk M2b
set x [mos M1b  nfet_01v8_lvt 4 0.3 1 $x dn];    sd M1b {tail f1}; gate M1b vin; bulk M1b
set x [mos Dp2  nfet_01v8_lvt 4 0.3 1 $x dn];    dummy Dp2
# fold-node clamps (gate and drain on vdd, joined inside)
set x [mos Mk1  nfet_01v8_lvt 1 0.5 1 $x dn];    sd Mk1 {vdd f1}; diode Mk1 0; bulk Mk1
set x [mos Mk2  nfet_01v8_lvt 1 0.5 1 $x dn];    sd Mk2 {f2 vdd}; diode Mk2 1; bulk Mk2
# mirror cascodes Mnc1/Mnc2: two 1 um units each, A B B A between dummies
set x [mos Dc1  nfet_01v8_lvt 1 0.5 1 $x dn];    dummy Dc1
set x [mos Mnc1a nfet_01v8_lvt 1 0.5 1 $x dn];   sd Mnc1a {n1 x}; gate Mnc1a vcn; bulk Mnc1a
set x [mos Mnc2a nfet_01v8_lvt 1 0.5 1 $x dn];   sd Mnc2a {n2 y}; gate Mnc2a vcn; bulk Mnc2a
set x [mos Mnc2b nfet_01v8_lvt 1 0.5 1 $x dn];   sd Mnc2b {n2 y}; gate Mnc2b vcn; bulk Mnc2b
set x [mos Mnc1b nfet_01v8_lvt 1 0.5 1 $x dn];   sd Mnc1b {n1 x}; gate Mnc1b vcn; bulk Mnc1b
set x [mos Dc2  nfet_01v8_lvt 1 0.5 1 $x dn];    dummy Dc2
# mirror Mn1/Mn2: two 2 um units each, A B B A between dummies
set x [mos Dn1  nfet_01v8_lvt 2 2 1 $x dn];      dummy Dn1
set x [mos Mn1a nfet_01v8_lvt 2 2 1 $x dn];      sd Mn1a {vss n1}; gate Mn1a y; bulk Mn1a
set x [mos Mn2a nfet_01v8_lvt 2 2 1 $x dn];      sd Mn2a {vss n2}; gate Mn2a y; bulk Mn2a
set x [mos Mn2b nfet_01v8_lvt 2 2 1 $x dn];      sd Mn2b {vss n2}; gate Mn2b y; bulk Mn2b
set x [mos Mn1b nfet_01v8_lvt 2 2 1 $x dn];      sd Mn1b {vss n1}; gate Mn1b y; bulk Mn1b
set x [mos Dn2  nfet_01v8_lvt 2 2 1 $x dn];      dummy Dn2
# PF comparator: pair Mc1/Mc2 side by side under its loads; its NMOS mirror and first inverter
# under the copy Mcm1 and the inverter's PMOS, so the comparator's high-impedance output e stays
# within a few um (e integrates the pair's current: its capacitance sets pf's delay)
set x [expr {$x + 1.0}]   ;# keeps the pair's gate stubs clear of the loads' c1 and c2 stubs above
set x [mos Mc1  nfet_01v8_lvt 1 0.5 1 $x dn];    sd Mc1 {ct c1}; gate Mc1 x;   bulk Mc1
set x [mos Mc2  nfet_01v8_lvt 1 0.5 1 $x dn];    sd Mc2 {ct c2}; gate Mc2 vpf; bulk Mc2
# regular-Vt NMOS, apart from the lvt group: the comparator's mirror and inverters, then logic
set x [expr {$x + 1.0}]
set x [mos Mcn3 nfet_01v8 2 2 1 $x dn];          sd Mcn3 {vss -}; gate Mcn3 c3; diode Mcn3 1; bulk Mcn3
set x [mos Mcn4 nfet_01v8 2 2 1 $x dn];          sd Mcn4 {vss e}; gate Mcn4 c3; bulk Mcn4
set x [mos Mi1n nfet_01v8 0.42 0.15 1 $x dn];    sd Mi1n {vss fb}; gate Mi1n e;  bulk Mi1n
set x [mos Mi2n nfet_01v8 0.42 0.15 1 $x dn];    sd Mi2n {vss pf}; gate Mi2n fb; bulk Mi2n
set x [mos Mhi_n nfet_01v8 0.42 0.15 1 $x dn];   sd Mhi_n {vss hldb}; gate Mhi_n hld; bulk Mhi_n
set x [mos Mbw  nfet_01v8 0.42 0.5 1 $x dn];     sd Mbw {bw vh}; gate Mbw trk; bulk Mbw
set x [mos Msw  nfet_01v8 0.42 0.5 1 $x dn];     sd Msw {sk vh}; gate Msw trk; bulk Msw
set x [mos Mss  nfet_01v8 3 1 2 $x dn];          sd Mss {vss bw vss}; gate Mss s1; bulk Mss
set x [mos Msd  nfet_01v8 1 1 1 $x dn];          sd Msd {vss -}; gate Msd s1; diode Msd 1; bulk Msd
# lvt again: the comparator's tail, the small sink, the proportional sink's threshold, its pair
# (Mqa on vh, Mqb on vin, side by side) and tail
set x [expr {$x + 1.0}]
set x [mos Mct  nfet_01v8_lvt 4 2 4 $x dn];      sd Mct {vss ct vss ct vss}; gate Mct bias 3; bulk Mct
set x [mos Msk  nfet_01v8_lvt 0.42 5 1 $x dn];   sd Msk {vss sk}; gate Msk bias; bulk Msk
set x [mos Msr  nfet_01v8_lvt 2.46 2 1 $x dn];    sd Msr {vss s1}; gate Msr bias; bulk Msr
set x [mos Mqa  nfet_01v8_lvt 4 1 1 $x dn];      sd Mqa {qt qa}; gate Mqa vh; bulk Mqa
set x [mos Mqb  nfet_01v8_lvt 4 1 1 $x dn];      sd Mqb {qt vdd}; gate Mqb vin; bulk Mqb
set x [mos Mtt  nfet_01v8_lvt 2.4 2 2 $x dn];    sd Mtt {vss qt vss}; gate Mtt bias; bulk Mtt
set x [mos Mcn  nfet_01v8_lvt 0.42 16 1 $x dn];  sd Mcn {vss -};   gate Mcn vcn; diode Mcn 1; bulk Mcn
set XBOT $x

# top of the bottom row, channel B above it
set NTOP 0
foreach k [array names D *,y1] { set NTOP [expr {max($NTOP, $D($k))}] }
set i 0
set nB [llength $TRACKS(B)]
foreach n $TRACKS(B) {
    set TY(B,$n) [expr {$NTOP + $GAP + $TRK / 2 + $PITCH * ($nB - 1 - $i)}]
    incr i
}
# the top row's rings end at PTOP; its tallest device (the 8.31 um top sources) sets the floor
set PTOP [expr {$NTOP + 2 * $GAP + $PITCH * $nB + 8.31}]
set PTOP [expr {round($PTOP / 0.005) * 0.005}]

# ================================================================================================
# Top row (gates down). Left to right: bias PMOS, top sources, cascodes, comparator loads, hold
# device with its replicas, logic; then Rh and
# the replica sinks (NMOS, outside the n-well).
# ================================================================================================
set x 2.0
set NW0 [expr {$x - 0.5}]
# lvt PMOS: reference diode, cascode-bias source and diode
set x [mos Mpd  pfet_01v8_lvt 2 2 1 $x up];      sd Mpd {vdd -};   gate Mpd pref; diode Mpd 1; bulk Mpd
set x [mos Mcs  pfet_01v8_lvt 2 2 1 $x up];      sd Mcs {vdd vcn}; gate Mcs pref; bulk Mcs
set x [mos Mcp  pfet_01v8_lvt 0.42 2.5 1 $x up]; sd Mcp {vdd -};   gate Mcp vcp; diode Mcp 1; bulk Mcp
# top sources Mp1/Mp2: two units of 4 x 7 um each, A B B A between dummies; sources outside
set x [mos Dt1  pfet_01v8_lvt 7 2 1 $x up];      dummy Dt1
set x [mos Mp1a pfet_01v8_lvt 7 2 4 $x up];      sd Mp1a {vdd f1 vdd f1 vdd}; gate Mp1a pref 1; bulk Mp1a
set x [mos Mp2a pfet_01v8_lvt 7 2 4 $x up];      sd Mp2a {vdd f2 vdd f2 vdd}; gate Mp2a pref 1; bulk Mp2a
set x [mos Mp2b pfet_01v8_lvt 7 2 4 $x up];      sd Mp2b {vdd f2 vdd f2 vdd}; gate Mp2b pref 2; bulk Mp2b
set x [mos Mp1b pfet_01v8_lvt 7 2 4 $x up];      sd Mp1b {vdd f1 vdd f1 vdd}; gate Mp1b pref 2; bulk Mp1b
set x [mos Dt2  pfet_01v8_lvt 7 2 1 $x up];      dummy Dt2
# PMOS cascodes Mpc1/Mpc2: two 4 um units each, A B B A between dummies
set x [mos Dq1  pfet_01v8_lvt 4 0.5 1 $x up];    dummy Dq1
set x [mos Mpc1a pfet_01v8_lvt 4 0.5 1 $x up];   sd Mpc1a {f1 x}; gate Mpc1a vcp; bulk Mpc1a
set x [mos Mpc2a pfet_01v8_lvt 4 0.5 1 $x up];   sd Mpc2a {f2 y}; gate Mpc2a vcp; bulk Mpc2a
set x [mos Mpc2b pfet_01v8_lvt 4 0.5 1 $x up];   sd Mpc2b {y f2}; gate Mpc2b vcp; bulk Mpc2b
set x [mos Mpc1b pfet_01v8_lvt 4 0.5 1 $x up];   sd Mpc1b {x f1}; gate Mpc1b vcp; bulk Mpc1b
set x [mos Dq2  pfet_01v8_lvt 4 0.5 1 $x up];    dummy Dq2
# the low-current conductance on x: limiter Ml (lvt, gate on pref) feeding the wide diode Ma2
set x [mos Ml   pfet_01v8_lvt 2 2 1 $x up];      sd Ml {vdd s2};  gate Ml pref; bulk Ml
# regular-Vt PMOS: Mh between its replicas Ma (adaptive diode) and Mr. Mr is one 6 um finger as in
# the schematic, never 3 fingers of Mh's 2 um: the model's narrow-width terms make one 6 um device
# carry 1.35x Mh's current at equal Vgs, three 2 um fingers 3x, which would halve I_PF.
set x [expr {$x + 1.0}]
set x [mos Ma2  pfet_01v8 7 0.5 4 $x up];        sd Ma2 {s2 x s2 x s2}; gate Ma2 x; bulk Ma2
set x [mos Ma   pfet_01v8 0.84 0.65 1 $x up];    sd Ma {vdd x};   gate Ma x;  bulk Ma
set x [mos Mh   pfet_01v8 2 0.5 1 $x up];        sd Mh {vdd vh};  gate Mh x;  bulk Mh
set x [mos Mr   pfet_01v8 6 0.5 1 $x up];        sd Mr {vdd vpf}; gate Mr vpf; bulk Mr
set x [mos Msg  pfet_01v8 1 0.15 1 $x up];       sd Msg {vdd x};  gate Msg hldb; bulk Msg
set x [mos Mhi_p pfet_01v8 0.84 0.15 1 $x up];   sd Mhi_p {vdd hldb}; gate Mhi_p hld; bulk Mhi_p
# PF comparator loads and copies (lvt), over the comparator's pair: Mcm2 Mcl2 | Mcl1 Mcm1, each
# mirror mirrored about the centre, Mcm1 (onto e) over the NMOS mirror's Mcn4; then its inverters
# (regular Vt) over their NMOS halves
set x [expr {$x + 10.0}]   ;# Mcm1 over Mcn4, Mi1p over Mi1n
set x [mos Mcm2 pfet_01v8_lvt 2 1 1 $x up];      sd Mcm2 {c3 vdd}; gate Mcm2 c2; bulk Mcm2
set x [mos Mcl2 pfet_01v8_lvt 2 1 1 $x up];      sd Mcl2 {vdd -};  gate Mcl2 c2; diode Mcl2 1; bulk Mcl2
set x [mos Mcl1 pfet_01v8_lvt 2 1 1 $x up];      sd Mcl1 {- vdd};  gate Mcl1 c1; diode Mcl1 0; bulk Mcl1
set x [mos Mcm1 pfet_01v8_lvt 2 1 1 $x up];      sd Mcm1 {vdd e};  gate Mcm1 c1; bulk Mcm1
set x [expr {$x + 1.0}]
set x [mos Mi1p pfet_01v8 0.84 0.15 1 $x up];    sd Mi1p {vdd fb}; gate Mi1p e;  bulk Mi1p
set x [mos Mi2p pfet_01v8 0.84 0.15 1 $x up];    sd Mi2p {vdd pf}; gate Mi2p fb; bulk Mi2p
# the proportional sink's PMOS mirror (lvt): diode on qa, copy into s1
set x [expr {$x + 1.0}]
set x [mos Mqd  pfet_01v8_lvt 2 2 1 $x up];      sd Mqd {vdd -}; gate Mqd qa; diode Mqd 1; bulk Mqd
set x [mos Mqc  pfet_01v8_lvt 2 2 1 $x up];      sd Mqc {vdd s1}; gate Mqc qa; bulk Mqc
set NW1 [expr {$x + 0.5}]
# series resistor Rh (vh on top, hc below), then the replica sink stack, outside the n-well
set x [expr {$x + 2.5}]
set x [rh $x]
set x [mos Mip  nfet_01v8_lvt 0.84 5.2 1 $x up];  sd Mip {vpf ipm};  gate Mip bias;  bulk Mip
set x [mos Mip2 nfet_01v8_lvt 0.84 5.2 1 $x up];  sd Mip2 {ipm vss}; gate Mip2 bias; bulk Mip2
set XTOP $x

# one n-well over the whole PMOS group (the generators' wells merge under it)
set PBOT $PTOP
foreach k [array names D *,isp] {
    set nm [lindex [split $k ,] 0]
    if {$D($k)} { set PBOT [expr {min($PBOT, $D($nm,y0))}] }
}
rect nwell $NW0 [expr {$PBOT - 0.3}] $NW1 [expr {$PTOP + 0.3}]

puts "rows: bottom to x=$XBOT, top to x=$XTOP; NTOP=$NTOP PTOP=$PTOP"
foreach k [lsort [array names D *,cx]] {
    set nm [lindex [split $k ,] 0]
    puts [format "dev %-6s x %7.3f..%7.3f  y %7.3f..%7.3f" $nm $D($nm,x0) $D($nm,x1) $D($nm,y0) $D($nm,y1)]
}

# ================================================================================================
# Channel A over the top row
# ================================================================================================
set i 0
foreach n $TRACKS(A) {
    set TY(A,$n) [expr {$PTOP + $GAP + $TRK / 2 + $PITCH * $i}]
    incr i
}
set TY(A,vdd) [expr {$PTOP + $GAP + $PITCH * [llength $TRACKS(A)] + 0.3 + $RAIL / 2}]
set YTOP [expr {$TY(A,vdd) + $RAIL / 2}]

# ================================================================================================
# Ch: 2 x 2 MIM units of 15.7 um (2.02 pF with the perimeter term, as one 31.6 um plate), right of
# the rows. The generator brings each column's top plates (c0, hc) and bottom plates (c1, vss) out
# on metal 4 at both ends; bars join the bottom plates below the array (on the vss rail) and the
# top plates above it. Offsets in the generated cell for w = l = 15.7: plates (m3) within +-16.7,
# leads to +-17.3; top-plate leads at x -10.37..-9.85 and 8.39..8.91, bottom-plate leads at
# -1.12..-0.60 and 17.64..18.16.
# ================================================================================================
set XCAP [expr {max($XTOP, $XBOT) + 2.0 + 18.76}]   ;# cell origin x: 2 um clear of both rows
set YCAP [expr {$RAIL + 1.6 + 16.7}]                 ;# plates 1.6 um above the vss rail
# the generator places the instance by its abutment box, 0.6 um inside the cell's origin corner
bx [expr {$XCAP + 0.6}] [expr {$YCAP + 0.6}] [expr {$XCAP + 0.6}] [expr {$YCAP + 0.6}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 Ch w 15.7 l 15.7 nx 2 ny 2 bconnect 1 tconnect 1
set chdef [instance list celldef Ch]
lassign [instance list abutment Ch] ax0 ay0 ax1 ay1
load $chdef
lassign [property FIXED_BBOX] fx0 fy0 fx1 fy1
load $TOP
if {abs(($ax0 - $fx0) * 0.005 - $XCAP) > 0.003 || abs(($ay0 - $fy0) * 0.005 - $YCAP) > 0.003} {
    error "Ch: origin at [expr {($ax0 - $fx0) * 0.005}], [expr {($ay0 - $fy0) * 0.005}], expected $XCAP, $YCAP"
}
set YCAP [expr {round($YCAP / 0.005) * 0.005}]
# bottom-plate leads down to a bar on the vss rail, with via3 and via2 down to the rail
foreach {lx0 lx1} {-1.12 -0.60 17.64 18.16} {
    rect metal4 [expr {$XCAP + $lx0}] 0 [expr {$XCAP + $lx1}] [expr {$YCAP - 17.3 + 0.1}]
}
rect metal4 [expr {$XCAP - 1.12}] 0 [expr {$XCAP + 18.16}] $RAIL
foreach vx {0.0 3.0 6.0 9.0 12.0 15.0} {
    set x0 [expr {$XCAP - 0.6 + $vx}]
    rect via3 $x0 0.2 [expr {$x0 + 0.4}] 0.6
    rect metal3 [expr {$x0 - 0.1}] 0.1 [expr {$x0 + 0.5}] 0.7
    rect via2 $x0 0.2 [expr {$x0 + 0.4}] 0.6
}
set XRAILEND [expr {$XCAP + 18.16}]
# top-plate leads up to a bar above the array (clear of the bottom-plate leads' ends by 0.4)
set YHB [expr {$YCAP + 17.3 + 0.4}]
foreach {lx0 lx1} {-10.37 -9.85 8.39 8.91} {
    rect metal4 [expr {$XCAP + $lx0}] [expr {$YCAP + 17.3 - 0.1}] [expr {$XCAP + $lx1}] [expr {$YHB + 0.6}]
}
rect metal4 [expr {$XCAP - 21.5}] $YHB [expr {$XCAP + 8.91}] [expr {$YHB + 0.6}]
# hc: from the bar down on metal 4 left of the array to channel B's hc track
set XHC [expr {$XCAP - 21.5}]
rect metal4 $XHC [expr {$TY(B,hc) - 0.3}] [expr {$XHC + 0.6}] [expr {$YHB + 0.6}]
set HCX [expr {$XHC + 0.3}]
rect via3 [expr {$HCX - 0.2}] [expr {$TY(B,hc) - 0.2}] [expr {$HCX + 0.2}] [expr {$TY(B,hc) + 0.2}]
rect metal3 [expr {$HCX - 0.3}] [expr {$TY(B,hc) - 0.3}] [expr {$HCX + 0.3}] [expr {$TY(B,hc) + 0.3}]
lappend RISERS [list hc $HCX {B}]

# ================================================================================================
# Risers: m3, one per net that is used in more than one channel, at the x given here.
# ================================================================================================
proc riser {net dev chans {dx 0.0}} {
    global D RISERS
    lappend RISERS [list $net [expr {round((($D($dev,x0) + $D($dev,x1)) / 2 + $dx) / 0.005) * 0.005}] $chans]
}
# net  over the centre of      channels joined
riser f1   Mk1   {A C}
riser f2   Mk2   {A C}
riser vdd  Mk2   {A C} 1.3
riser x    Dc2   {A B C}
riser y    Mnc2b {A B C}
riser vh   Mqd   {A B C}
riser hldb Mhi_p {A B C}
riser fb   Mi1p  {A B C}
riser pf   Mi2p  {A B C}
riser e    Mcm1  {A B C}
riser vss  Mip2  {A C}
riser vpf  Mr    {A B}
riser c3   Mcm2  {A B} 0.2
riser vcn  Mcs   {A B} 0.8
riser pref Mpr   {B C} -0.8
riser vcp  Mcpn  {B C}
riser c1   Mc1   {B C} -0.15
riser c2   Mc2   {B C}
riser qa   Mqa   {B C}
riser s1   Mqc   {A B C}

# ================================================================================================
# Drawing: stubs (m1 with via1 on the track), tracks (m2), risers (m3 with via2 on each track)
# ================================================================================================
foreach s $STUBS {
    lassign $s net ch x y
    if {![info exists TY($ch,$net)]} { error "net $net has no track in channel $ch" }
    set ty $TY($ch,$net)
    lappend XS($ch,$net) $x
    set ye [expr {$ty > $y ? $ty + 0.16 : $ty - 0.16}]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ye
    rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.16}] [expr {$x + 0.13}] [expr {$ty + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$ty - 0.13}] [expr {$x + 0.13}] [expr {$ty + 0.13}]
    lappend M1($ch) [list $net [expr {$x - 0.13}] [expr {$x + 0.13}] [expr {min($y, $ye)}] [expr {max($y, $ye)}]]
}
foreach r $RISERS {
    lassign $r net x chans
    set ys {}
    foreach ch $chans {
        if {![info exists TY($ch,$net)]} { error "riser $net: no track in channel $ch" }
        lappend XS($ch,$net) $x
        lappend ys $TY($ch,$net)
        rect via2 [expr {$x - 0.15}] [expr {$TY($ch,$net) - 0.15}] [expr {$x + 0.15}] [expr {$TY($ch,$net) + 0.15}]
        rect metal3 [expr {$x - 0.2}] [expr {$TY($ch,$net) - 0.185}] [expr {$x + 0.2}] [expr {$TY($ch,$net) + 0.185}]
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.185}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.185}]
    lappend M3 [list $net [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys 0] - 0.185}] [expr {[lindex $ys end] + 0.185}]]
}
# tracks: from the first to the last stub or riser on them; the supply rails span the block
set XL 0.0
set XR [expr {max($XTOP, $XBOT) + 1.0}]
foreach key [array names XS] {
    lassign [split $key ,] ch net
    set xs [lsort -real $XS($key)]
    set x0 [expr {[lindex $xs 0] - 0.3}]
    set x1 [expr {[lindex $xs end] + 0.3}]
    set h [expr {$TRK / 2}]
    if {($ch eq "A" && $net eq "vdd") || ($ch eq "C" && $net eq "vss")} {
        set x0 $XL; set x1 [expr {$net eq "vss" ? $XRAILEND : $XR}]; set h [expr {$RAIL / 2}]
    }
    set TX($key) [list $x0 $x1]
    rect metal2 $x0 [expr {$TY($key) - $h}] $x1 [expr {$TY($key) + $h}]
}
# every listed track must carry a connection
foreach ch {A B C} {
    foreach n $TRACKS($ch) {
        if {![info exists XS($ch,$n)]} { error "track $n in channel $ch carries nothing" }
        if {[llength $XS($ch,$n)] < 2 && !($ch eq "B" && $n eq "hc")} { puts "note: track $n in $ch has one connection" }
    }
}
# stubs of different nets in one channel must not touch (an m1 short), nor risers
proc overlap {a0 a1 b0 b1 gap} { expr {$a0 < $b1 + $gap && $b0 < $a1 + $gap} }
foreach ch {A B C} {
    set L $M1($ch)
    for {set i 0} {$i < [llength $L]} {incr i} {
        lassign [lindex $L $i] n1 ax0 ax1 ay0 ay1
        for {set j [expr {$i + 1}]} {$j < [llength $L]} {incr j} {
            lassign [lindex $L $j] n2 bx0 bx1 by0 by1
            if {$n1 ne $n2 && [overlap $ax0 $ax1 $bx0 $bx1 0.14] && [overlap $ay0 $ay1 $by0 $by1 0.14]} {
                error "channel $ch: stubs of $n1 and $n2 meet near x [g $ax0], y [g $ay0]..[g $ay1] / [g $by0]..[g $by1]"
            }
        }
    }
}
for {set i 0} {$i < [llength $M3]} {incr i} {
    lassign [lindex $M3 $i] n1 ax0 ax1 ay0 ay1
    for {set j [expr {$i + 1}]} {$j < [llength $M3]} {incr j} {
        lassign [lindex $M3 $j] n2 bx0 bx1 by0 by1
        if {$n1 ne $n2 && [overlap $ax0 $ax1 $bx0 $bx1 0.3] && [overlap $ay0 $ay1 $by0 $by1 0.3]} {
            error "risers of $n1 and $n2 meet near x [g $ax0]"
        }
    }
}

# ================================================================================================
# Ports: a label on metal in the top cell for each pin of the subcircuit
# ================================================================================================
set PORTS {vin trk hld vh pf bias vdd vss}
set pi 1
foreach {p ch} {vin B trk B hld B vh B pf B bias B vdd A vss C} {
    lassign $TX($ch,$p) x0 x1
    set h [expr {($p eq "vdd" || $p eq "vss") ? $RAIL / 2 : $TRK / 2}]
    bx $x0 [expr {$TY($ch,$p) - $h}] [expr {$x0 + 0.3}] [expr {$TY($ch,$p) + $h}]
    label $p FreeSans 0.2 0 0 0 c metal2
    port $p make $pi
    incr pi
}

# ================================================================================================
# Check and write
# ================================================================================================
puts "block: [g $XRAILEND] x [g $YTOP] um"
select top cell
gds write $OUT.gds
# Magic's full rules on the result (the signoff run repeats them with the kit's KLayout deck); run
# after the GDS is written, since loading the DRC style changes the GDS output (no RPM layer)
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "magic drc: $n"
if {[info exists ::env(PKD_DRC_WHY)]} {
    foreach {why boxes} [drc listall why] {
        puts "DRC: $why: [llength $boxes]"
        foreach b [lrange $boxes 0 11] { puts "   [lmap v $b {expr {$v * 0.005}}]" }
    }
}
quit -noprompt
