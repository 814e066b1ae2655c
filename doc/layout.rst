haulfront layout
################

1 Floorplan
===========

Each leaf block is drawn by its own Magic Tcl script in layout/, which places
the kit's device generators and paints every wire by coordinates. The macro
hf_lna is drawn by layout/hf_lna.tcl, which reads the six block GDS files from
build/gds, places each block as an instance and draws the wires between them,
the supply straps and the pins by coordinates, with no router. ``make layout``
runs the block scripts, then the macro's, which writes build/gds/hf_lna.gds
with the blocks inside and the LEF that Magic writes, build/lef/hf_lna.lef.
No GDS or LEF is committed. The macro script takes every position from the
blocks' bounding boxes and port labels as read, so a redrawn block takes its
wires with it. The blocks are placed as in the table below, each at the lower
left corner of its bounding box, in um from that of hf_match.

==========  ================  =============================================
Block       Origin            Placement
==========  ================  =============================================
hf_match    (0, 0)            rfin on the left edge, M1 at the right edge
hf_cancel   (193.9, -25.49)   3 um right of hf_match, x at the same height
hf_rail     (-9.0, 136.9)     1 um above hf_match, from the left edge
hf_outbuf   (295.9, -37.19)   6 um right of hf_cancel, z at the same height
hf_bias     (295.9, 18.81)    mirrored, 2 um above hf_outbuf, ports to the left
hf_decap    (295.9, 78.685)   2 um above hf_bias
==========  ================  =============================================

No block abuts another. Abutted, M2's gate bands in hf_cancel would touch M1's
drain bar in hf_match (x to y on metal2), hf_cancel's vdd rail and z line
would touch the plates of Cc4 in hf_outbuf (vdd to z on metal4, z to g4 on
metal3), and rfout would pass 0.06 um under the plate of the sense capacitor
in hf_bias. The seams between the blocks hold the wires that cross them. In
the input seam x reaches hf_cancel's trunk through via2, y rises 17 um on
metal3 to hf_cancel's y port, and M1's source bar drops on metal4 to the
vss_in strap. In the output seam z steps from metal3 to metal4 at hf_cancel's
edge, at least 1.2 um from Cc4's bottom plate (capm.2b_a). Each bias port of
hf_bias runs out into the output seam to a column of its own. vb4 and vbn turn
along the seam above hf_outbuf and down to the heads of Rb4 and Rg5, and vbb
runs down to hf_cancel on metal2. vbp rises beside hf_cancel to a metal2 lane
in the 1 um seam under hf_rail, which runs along hf_match's top edge to its
port. hf_rail is placed with its vddb pin over that of hf_cancel, and a 3 um
metal4 riser joins the two through the free area above hf_cancel. The nets
between the blocks are labelled in the top cell with their names in
ip/hf_lna.spice.

The macro is 494.02 by 249.75 um (123,381 um2), as printed by ``make layout``.
hf_rail lies flat across hf_match and hf_cancel, and its top edge sets the
macro's height. hf_decap stays above hf_bias, because a move would not lower
the macro and its buses carry the vdd and vss pins. The area left free is
about 96 by 86 um above hf_cancel, which holds the vddb riser, about 189 by 36
um above hf_decap, and the strip under hf_match along which the vss_in strap
runs. The pins lie on metal at the macro's edge, as in the table below, with y
in um from hf_match's origin.

======  ======  ======  ==========================================
Pin     Layer   Edge    Position
======  ======  ======  ==========================================
rfin    metal4  left    y 128.8 to 129.8
vss_in  metal5  left    y 122.8 to 127.8 and 130.8 to 135.8, beside rfin
rfout   metal3  right   y 15.81 to 16.81
en      metal4  right   y 48.53 to 49.03, the end of hf_bias's en bus
vss     metal5  right   y 78.685 to 82.685, at hf_decap's vss bus
vdd     metal5  right   y 172.98 to 176.98, at hf_decap's vdd bus
======  ======  ======  ==========================================

The supply straps run on metal5, which no block uses. vss_in, the input
stage's own return, is an 8 um strap under hf_match and up the left edge to
the two vss_in pins, and on over hf_rail's vss riser at the left edge, which
it meets through via4 along the riser's length. It takes M1's current from the
input seam and M2's from hf_cancel's foot, and shares no metal with vss. vdd
and vss enter at the right edge on 4 um straps along hf_decap's two buses, so
that the bonds meet the decoupling first. A vdd strap comes down over the left
end of hf_bias and hf_decap. It feeds hf_decap, hf_bias's top bus and
hf_outbuf's rail, and continues down the output seam to hf_cancel's rail,
which it meets along the rail's lower edge below the block. Upward it feeds
hf_match's vdd stub along a row over hf_match's top edge, whose cuts land on
the metal3 line along that edge, and at the top edge it feeds hf_rail's top
bus. A vss strap beside it feeds hf_decap, hf_bias's bottom bus and
hf_outbuf's rail. Section 6 tables the straps against the kit's limits.

vss and vss_in both tap the p-substrate, and Magic's extraction joins every
tap outside a marked region into one substrate net. The input side, from the
left edge to x = 294.65 um, midway between hf_rail's right edge and the
blocks of the output side, is therefore marked as its own substrate with the
kit's isosub layer (GDS 81/53). Without the mark, LVS reports vss and vss_in
shorted through the substrate. The deep n-well of M3's pocket is left out of
the mark, because a pocket under it joins the pocket's p-well (z) to vss_in.

2 Blocks
========

The size of each block is printed by its script, and the area is signoff's
(``CELL.area_um2``) from the runs of section 7. The table below gives both for
the drawing of this revision.

==========  ==============  ===========  ===============================
Block       Width x height  Area         Deep n-well pocket
            um              um2
==========  ==============  ===========  ===============================
hf_match    190.9 x 135.9   25,943       none
hf_cancel   96.0 x 75.9     7,286        M3, p-well tapped to z
hf_outbuf   104.0 x 54.0    5,614        M4, p-well tapped to rfout
hf_bias     189.1 x 57.9    10,955       XM12, p-well tapped to level
hf_rail     302.4 x 75.7    22,880       none
hf_decap    178.3 x 97.5    17,387       none
==========  ==============  ===========  ===============================

Every pocket is a dnwell region with an n-well ring on its edge, tied to vdd.
The isolated p-well inside is tapped by the device's guard ring to the
device's source, which is its body in the schematic. A pocket left out puts
the body on the substrate (vss), which LVS refuses. The planted fault
m3_pocket_left_out of signoff/hf_cancel.toml removes M3's pocket and is caught
by LVS.

hf_match is set by Cin, a 4 x 4 array of 30 um MIM units on the left, with its
top plates on rfin and its bottom plates on x. M1 is a strip of 22 fingers with
a dummy at each end, at the right edge, under Mp and its gate filter. Rf, 5.5
um long, lies beside M1 so that x and y stay short. The y riser is 2.0 um of
metal2. Mp's four vdd straps are 2 um of metal2 and reach metal3 landings
through 32 via2 cuts in all. The vss rail is 1.8 um of metal1, and a metal3 tie
takes M1's source bar down to it.

The ESD pair sits in a strip above the rfin bar at the top left. XD1
(sky130_fd_pr__diode_pw2nd_05v5, vss to rfin) and XD2
(sky130_fd_pr__diode_pd2nw_05v5, rfin to vdd) are each drawn 20 by 2 um, which
gives 40 um2 of area and 44 um of edge. XD1 has its own p-tap ring, and XD2 its
n-well ring inside the generator's p-tap ring. Each diode joins the rfin bar
through a via stack from metal1 to metal4 and a metal4 tab. XD2's n-well ring
reaches vdd through metal2 straps and a 2 um metal3 line along the top edge,
which joins the stub from Cgp's vdd plate at the vdd label.

The substrate under Cin is tapped by a p-tap ring round the array and by p-tap
lines under all six 1.2 um gaps between the units. The ring touches no other
vss metal, and one 1.6 um metal2 wire joins it to M1's source bar, so the
substrate under the array returns where M1 returns. Note that the vss rings of
the ESD pair are strapped on metal1 to the top side of that ring, so XD1's
current also returns through the 1.6 um wire. No run checks that path for an
ESD current.

The plate orientation of Cin was chosen by runs of both. With the top plates on
rfin (normal), the extracted wiring puts 31.5 fF on rfin and 331.9 fF on x to
vss. With the bottom plates on rfin (flipped), it puts 320.9 fF on rfin and
43.3 fF on x. The whole amplifier was run in both orientations at revision
8591dc2, before the changes to the sink and the cancelling pair, with hf_match
extracted and the other blocks as schematic. The runs are ``signoff sim`` of
the ac and noise testbenches without mismatch, and their worst S11 and NF over
0.4 to 1.0 GHz are given in the table below.

=========  ==========  ==========  ==========  ==========
Corner     S11, dB     S11, dB     NF, dB      NF, dB
           normal      flipped     normal      flipped
=========  ==========  ==========  ==========  ==========
tt         -10.50      -10.45      2.892       2.879
ss_hot     -10.01      -10.04      3.632       3.614
ff_cold    -10.18      -10.07      2.458       2.458
=========  ==========  ==========  ==========  ==========

The normal orientation is kept. S11 binds at ff_cold, where the flipped array
costs 0.12 dB, while NF differs by 0.02 dB or less.

hf_cancel is described in section 3. hf_outbuf holds M4 in its pocket across
the middle of the block, 48 fingers with an end dummy on each side, and M5
above it along the top edge, 34 fingers of 5 by 0.25 um with a dummy at each
end at 0.54 um pitch. M5's right end lies under the rfout riser, 2 um of metal3
that joins M4's sources and M5's drains and leaves at the top of the right
edge. M5's drain strap is no wider than the sink current needs, to keep the
capacitance on rfout low. Cc4 lies below M4 at the left, the two 20 kohm
resistors in the middle and Cg5 at the right.

hf_bias places its devices in two rows on either side of a channel of metal4
buses, one bus a net, and holds most of its area in dummy fingers (section 4).
The upper row holds the pfets in one n-well, Rb and Rs, and the level diode XD4
(16 fingers of nfet_01v8_lvt, 80 by 1 um) at its right end. The lower row holds
the multiplier's nfets, the start-up diode, the references XM10 and XM12 (XM12
in its pocket), the sink mirror's diode with the sense capacitor under it, and
the sinks XM5 and XM7.

hf_rail holds C_rail as three generator cells of one row each, stacked with
their guard rings shared, each row 70 fingers of 20 by 4 um. R_rail's 24
units lie in one row above them at the right end. Every diffusion column
reaches a metal2 sheet on vss, and the gate bars between the rows are tied
along their length to a metal4 plate on vddb, which reaches the bottom edge at
the x of hf_cancel's vddb riser. vdd leaves on a metal4 bus along the top
edge, and vss on a riser of metal3 and metal4 along the left edge. ``signoff
run signoff/hf_rail.toml`` on this drawing gives 302.4 by 75.66 um (22,880
um2), no DRC violation in either deck, 27 devices and three ports matched by
LVS, 2327 fF of wiring, and rail_attenuation at -21.40 dB at ff_cold against
a limit of -20 dB, with 136.5 pF on vddb at that corner. The same run on the
previous drawing, ten rows of 21 fingers in a block of 96 by 227.35 um above
hf_cancel, gave -21.40 dB and 136.5 pF.

3 Cancelling pair
=================

M2's 64 unit fingers are drawn as two strips of 34 fingers, 32 active fingers
with a dummy at each end, one strip above and one below M3's pocket. Both
dummies of a strip have gate, drain and source on vss, so signoff's LVS drops
them. M3's seven fingers of nfet_01v8_lvt sit in the pocket at the centre. x
reaches the gate straps of both strips from a metal3 trunk at the left edge.
M3's sources reach a metal3 bus above the pocket, which runs to the z trunk
right of the core. The z trunk joins the drain bands of both strips and the z
line to the right edge. M3's drains reach a metal3 bus below the pocket, which
goes up to metal4 and over the z trunk to the vdd rail. The script takes both
centroids from the drawn finger positions and prints them. They coincide, as
given below in the block's own coordinates.

========  ===========  ===========
Device    x, um        y, um
========  ===========  ===========
M2        15.600       18.000
M3        15.600       18.000
========  ===========  ===========

The bleed XMb, 24 fingers of pfet 5 by 0.18 um with a poly strap at both gate
ends, lies right of the core below XCcb. XCcb (5 pF from x to gb) has its top
plate on x and its bottom plate on gb, which keeps the plate's substrate
capacitance off x. The bleed's drains sit over the z line, and its sources
reach the vdd rail on metal4 from the middle of the strip. XCz (0.6 pF, 17.3 by
17.3 um) lies above the z line between Rb3 and the bleed, with its top plate on
z and its bottom plate on vss. Rb3 lies under the edge of Cc3, clear of XCcb's
top plate. The ports leave the block as in the table below.

====  ======  ===========
Port  Layer   Edge
====  ======  ===========
x     metal3  left
y     metal3  left
z     metal3  right
vbb   metal2  right
vdd   metal4  bottom
vss   metal3  bottom
====  ======  ===========

4 Gates and diffusions
======================

Every finger of a wide device is contacted at both ends. Below a gate length
of 0.26 um the kit's generator contacts each finger at one end only, at
alternate ends, when a device has more than one finger. M1, M2 and the bleed
therefore carry a poly strap along each end of the strip with a contact on
every open finger end, at the generator's 0.48 um pitch. M3 is generated with
both ends contacted (min_allc 0) and min_effl 0.51, which widens its pitch to
0.8 um, so that each source and drain strip can be stacked from metal1 to
metal3 and carry its two fingers' current on metal3. M4, M5 and their
references XM12 and XM10 are generated with both ends contacted at a pitch of
0.54 um. The gate resistance that follows, and its term in the noise figure,
are given in the noise budget, section 7.

M1 and M2 are strips of the same 6 um fingers at the same 0.48 um pitch, each
with a dummy at each end. Every other mirror is matched through its
diffusion-length stress, the mean over its active fingers of 1/(sa + L/2) +
1/(sb + L/2). A reference of one or a few fingers is placed in the middle of a
strip of shorted dummies at its mirror's pitch, with as many dummies as bring
its mean to that of the mirror's strip. The table below lists the dummies on
each side, and for the four references of the amplifier's devices the mean
term of the reference and of its mirror, from the printed lengths.

==========  ===========  ======================  ==========  ===========  ===========
Device      Mirror of    Dummies a side          Pitch, um   Term, /um    Mirror, /um
==========  ===========  ======================  ==========  ===========  ===========
XM12        M4           12                      0.54        0.282        0.286
XM10        M5           9 and 10                0.54        0.362        0.360
XM6         Mp           8                       0.79        0.276        0.271
XM8         bleed        5                       0.48        0.719        0.721
XM1         XM2          4 (XM2 2)               1.29
XM13        XM3          4 (XM3 and XM4 3)       1.29
XM9, XM11   XM4          1                       1.29
XS1         XM3          5                       1.29
XM14        XM5, XM7     row of 8, as each row   4.29
==========  ===========  ======================  ==========  ===========  ===========

Each of the four references is one or two fingers of its mirror's device. The
bleed's 24 fingers and Mp's 48 are drawn without dummies. A dummy has its gate
and both diffusions on one net, which is how signoff's LVS recognises and drops
it.

5 Diffusion-length stress
=========================

The kit's cards model diffusion-length stress only when sa, sb and sd are
given, and neither the schematic nor Magic's extraction gives them. Each
layout script therefore prints them for every transistor as drawn, and ``make
stress`` (scripts/stress.tcl) runs the whole amplifier's operating point at tt
twice, on the schematic as it is and with those lengths, with the kit's
models. The runs below were made on the drawn blocks as committed at each
step.

The first drawing placed each reference of hf_bias as a short strip, with
one dummy a side on XM10 and XM12. The second put the four references in
dummy strips matched to their mirrors. The third matched every mirror inside
hf_bias as well. The fourth is the drawing of the re-centred circuit that this
document describes, and its column is ``make stress`` on the committed drawing.
The change of each current, stressed against plain, is given in the table
below.

========  ==================  ===========  ===========  ===========  ===========
Current   Device              First        Second       Third        Fourth
========  ==================  ===========  ===========  ===========  ===========
i1        M1                  -7.9%        +30.5%       +2.0%        +2.0%
i2        M2                  -4.9%        +29.3%       +3.8%        +3.5%
i3        M3                  -9.6%        +29.1%       +4.6%        +4.6%
ib        bleed               +6.0%        +29.8%       +2.0%        +1.5%
i4        M4                  +11.7%       +4.7%        +0.2%        +0.5%
i5        M5                  +13.0%       +5.1%        +0.3%        +0.6%
i2/i1     M2 over M1          +3.3%        -0.9%        +1.7%        +1.4%
========  ==================  ===========  ===========  ===========  ===========

The second drawing matched the reference mirrors, but the bias core moved by
14% and the sinks XM5 and XM7 by 31%, because a threshold difference between
XM1 and XM2 appears across Rb. In the third the core moved by -0.1%, the sink
mirror XM13 by +0.4%, XM9 by +0.4%, XM11 by -0.7% and the vbp sink XM5 by
+2.2%. In the fourth the core moved by -0.1%, XM13 by +0.4%, XM9 by +0.4%,
XM11 by -0.6% and XM5 by +2.2%, and every current of the amplifier again stays
within 5% of the schematic's. The redrawn references hold M4 and M5 within
0.6% of the schematic. Note that BSIM4 takes XM5 and XM7 (nf = 32) as one
strip, while they are drawn as four rows of 8 like XM14. Their printed lengths
are the row ends, which model less stress than the drawn rows, and most of the
+2.0% of i1, and with it of i2 and i3, comes from this difference of the
printout, not of the drawing.

6 Current density
=================

Every layout script prints a line for each supply and high-current path as
drawn, with its layer, its drawn width or the box of its via region, and the
current it carries. ``make density`` (scripts/density.py) counts the cuts
inside each box from the GDS, writes build/density.txt and fails on any ratio
above 1. It runs before every sign-off in ``make`` and ``make test``. The
limits are the average limits at Tj = 90 C of the technology LEF of the kit's
standard cells, as in the table below.

================  ==============
Layer             Limit
================  ==============
metal1, metal2    2.8 mA/um
metal3, metal4    6.8 mA/um
metal5            10.17 mA/um
mcon              0.36 mA a cut
via1              0.29 mA a cut
via2, via3        0.48 mA a cut
via4              2.49 mA a cut
================  ==============

The currents are those of the highest-current crossing of the ranges (ff,
1.98 V, 85 C, low resistors), at the schematic's operating point. A transient
of the whole schematic at that crossing by ``signoff sim``, read at the end of
a 10 us supply ramp, gives
3.57 mA in M1 and Mp, 10.71 mA in M2, 7.10 mA in M3, 3.61 mA in the bleed,
5.24 mA in M4 and 4.66 mA in M5, which are the currents in the scripts of
hf_match, hf_cancel and hf_outbuf. The branch currents in the script of
hf_bias lie 3 to 4% under those of that run (71 against 74 uA in the core,
177 against 185 uA in the vb4 branch), which would take its worst ratio from
0.37 to 0.38.

One strip or column stands for all of its device, since they are drawn alike,
and an inner one carries the current of the two fingers beside it. In
hf_match the vdd straps and the vss tie are each taken at the whole branch.
M1's left dummy also joins its source bar to the rail through the lower ring
strap, which has about seven times the tie's resistance and is given an
eighth of the branch (m1_ring_strap). In hf_cancel each of M2's bands carries
a quarter of M2, the z trunk carries M3 and the bleed together, and the vdd
rail carries M3 alone, since the bleed's sources reach vddb. In hf_bias every device reaches its rail bus through one via3 cut,
which is printed with the whole branch. The rest of each of those paths has at
least that cut's limit, except in the 5 uA sense branch.

The drawing before this one printed no density lines. Its y riser was 0.8 um
of metal2, which reads 1.59 at the crossing's current. Each of Mp's four vdd
straps reached metal3 through a single via2 cut (about 0.6 mA a cut at tt),
M2's vss left hf_cancel on a 1.6 um metal2 rail through 12 via2 cuts (about
4.7 mA/um at tt), and M3's drains reached vdd through six via2 cuts. Each of
these paths was redrawn as given here.

The macro prints a line for each of its own straps and of the via arrays
that carry supply current. Its currents are the branch currents above, which
give 20.32 mA at vdd, 5.46 mA at vss and 14.28 mA at vss_in (a transient of
the schematic at the same crossing reads 20.33, 5.49 and 14.26 mA). The
decoupling carries no DC current. As in hf_decap's own lines, its via arrays
are taken at the 10.88 mA RMS that 100 mV of ripple drives through its 6.5
ohm of damping, and the straps between the pins and hf_decap at the root sum
of squares of that and their DC current.

The tables below are ``make density`` on the committed drawing. The worst
ratio is 0.71 in hf_match (Mp's source bar and the vss rail), 0.71 in
hf_cancel (M2's bands), 0.80 in hf_outbuf (M4's drain and source straps),
0.37 in hf_bias and 0.62 in the macro's own paths. hf_rail and hf_decap print
their own lines, whose worst ratios are 0.61 and 0.67. The paths of hf_match
read as below.

=================  ======  =======  ===========  =========  =====
Path               Layer   Drawn    Current, mA  Limit, mA  Ratio
=================  ======  =======  ===========  =========  =====
m1_drain_mcon      mcon    16 cuts  0.325        5.760      0.06
m1_drain_strip     metal1  0.23 um  0.325        0.644      0.50
m1_drain_via1      via1    5 cuts   0.325        1.450      0.22
m1_drain_bar       metal2  2.00 um  3.570        5.600      0.64
y_riser            metal2  2.00 um  3.570        5.600      0.64
mp_drain_bar       metal2  2.00 um  3.570        5.600      0.64
mp_drain_via1      via1    5 cuts   0.149        1.450      0.10
mp_source_via1     via1    5 cuts   0.149        1.450      0.10
mp_source_bar      metal2  1.80 um  3.570        5.040      0.71
vdd_strap          metal2  2.00 um  3.570        5.600      0.64
vdd_strap_via2     via2    32 cuts  3.570        15.360     0.23
vdd_strap_landing  metal3  2.00 um  3.570        13.600     0.26
vdd_stub           metal3  2.00 um  3.570        13.600     0.26
m1_source_mcon     mcon    16 cuts  0.325        5.760      0.06
m1_source_strip    metal1  0.23 um  0.325        0.644      0.50
m1_source_via1     via1    5 cuts   0.325        1.450      0.22
m1_source_bar      metal2  2.00 um  3.570        5.600      0.64
vss_tie_bar_via2   via2    20 cuts  3.570        9.600      0.37
vss_tie            metal3  4.80 um  3.570        32.640     0.11
vss_tie_rail_via2  via2    33 cuts  3.570        15.840     0.23
vss_tie_rail_via1  via1    56 cuts  3.570        16.240     0.22
vss_rail           metal1  1.80 um  3.570        5.040      0.71
m1_ring_strap      metal1  0.23 um  0.446        0.644      0.69
=================  ======  =======  ===========  =========  =====

The paths of hf_cancel read as below.

====================  ======  ========  ===========  =========  =====
Path                  Layer   Drawn     Current, mA  Limit, mA  Ratio
====================  ======  ========  ===========  =========  =====
XM2A_z_band_0_via2    via2    15 cuts   2.678        7.200      0.37
XM2A_z_band_1_via2    via2    15 cuts   2.678        7.200      0.37
XM2A_vss_band_0_via2  via2    12 cuts   2.678        5.760      0.46
XM2A_vss_band_1_via2  via2    12 cuts   2.678        5.760      0.46
XM2A_z_band           metal2  1.34 um   2.678        3.752      0.71
XM2A_vss_band         metal2  1.34 um   2.678        3.752      0.71
m2_strip_mcon         mcon    16 cuts   0.335        5.760      0.06
m2_strip              metal1  0.23 um   0.335        0.644      0.52
m2_strip_via1         via1    8 cuts    0.335        2.320      0.14
XM2B_z_band_0_via2    via2    15 cuts   2.678        7.200      0.37
XM2B_z_band_1_via2    via2    15 cuts   2.678        7.200      0.37
XM2B_vss_band_0_via2  via2    15 cuts   2.678        7.200      0.37
XM2B_vss_band_1_via2  via2    15 cuts   2.678        7.200      0.37
XM2B_z_band           metal2  1.34 um   2.678        3.752      0.71
XM2B_vss_band         metal2  1.34 um   2.678        3.752      0.71
m3_strip_mcon         mcon    14 cuts   2.020        5.040      0.40
m3_strip_via1         via1    15 cuts   2.020        4.350      0.46
m3_strip_via2         via2    12 cuts   2.020        5.760      0.35
m3_strip              metal3  0.50 um   2.020        3.400      0.59
m3_z_bus              metal3  1.80 um   7.100        12.240     0.58
m3_vdd_bus            metal3  1.80 um   7.100        12.240     0.58
m3_vdd_via3           via3    28 cuts   7.100        13.440     0.53
m3_vdd_run            metal4  1.80 um   7.100        12.240     0.58
m3_vdd_leg            metal4  3.00 um   7.100        20.400     0.35
vss_trunk_foot        metal3  2.40 um   10.710       16.320     0.66
vss_trunk             metal3  1.70 um   5.355        11.560     0.46
z_trunk               metal3  2.40 um   10.710       16.320     0.66
z_line                metal3  1.80 um   3.610        12.240     0.29
vdd_rail              metal4  2.40 um   7.100        16.320     0.44
bleed_drain_band      metal2  2.10 um   3.610        5.880      0.61
bleed_drain_via2      via2    104 cuts  3.610        49.920     0.07
bleed_source_band     metal2  2.10 um   3.610        5.880      0.61
bleed_source_via2     via2    50 cuts   3.610        24.000     0.15
bleed_source_via3     via3    45 cuts   3.610        21.600     0.17
bleed_source_jog      metal4  5.10 um   3.610        34.680     0.10
bleed_strip_mcon      mcon    14 cuts   0.301        5.040      0.06
bleed_strip           metal1  0.23 um   0.301        0.644      0.47
bleed_strip_via1      via1    6 cuts    0.301        1.740      0.17
vddb_riser            metal4  3.00 um   3.610        20.400     0.18
====================  ======  ========  ===========  =========  =====

The paths of hf_outbuf read as below.

==============  ======  =======  ===========  =========  =====
Path            Layer   Drawn    Current, mA  Limit, mA  Ratio
==============  ======  =======  ===========  =========  =====
m2_vdd_rail     metal2  2.35 um  5.240        6.580      0.80
m4_drain_mcon   mcon    14 cuts  0.218        5.040      0.04
m4_drain_via1   via1    6 cuts   0.218        1.740      0.13
m4_source_mcon  mcon    14 cuts  0.218        5.040      0.04
m4_source_via1  via1    6 cuts   0.218        1.740      0.13
m2_m4_source    metal2  2.35 um  5.240        6.580      0.80
via2_m4_source  via2    20 cuts  5.240        9.600      0.55
m3_rfout_riser  metal3  2.00 um  5.240        13.600     0.39
via2_m5_drain   via2    16 cuts  4.660        7.680      0.61
m2_m5_drain     metal2  2.10 um  4.660        5.880      0.79
m5_drain_mcon   mcon    14 cuts  0.274        5.040      0.05
m5_drain_via1   via1    5 cuts   0.274        1.450      0.19
m5_source_mcon  mcon    14 cuts  0.274        5.040      0.05
m5_source_via1  via1    6 cuts   0.274        1.740      0.16
m2_vss_rail     metal2  2.25 um  4.660        6.300      0.74
m3_rfout_out    metal3  1.00 um  0.580        6.800      0.09
==============  ======  =======  ===========  =========  =====

The paths of hf_bias read as below.

================  ======  =======  ===========  =========  =====
Path              Layer   Drawn    Current, mA  Limit, mA  Ratio
================  ======  =======  ===========  =========  =====
vdd_rail          metal4  0.50 um  0.800        3.400      0.24
vss_rail          metal4  0.50 um  0.800        3.400      0.24
vddb_bus          metal4  0.50 um  0.147        3.400      0.04
xm3_vdd_via3      via3    1 cut    0.071        0.480      0.15
xm4_vdd_via3      via3    1 cut    0.071        0.480      0.15
xm13_vdd_via3     via3    1 cut    0.036        0.480      0.07
xm6_vdd_via3      via3    1 cut    0.145        0.480      0.30
xrd_vdd_via3      via3    1 cut    0.147        0.480      0.31
xm9_vdd_via3      via3    1 cut    0.142        0.480      0.30
xm11_vdd_via3     via3    1 cut    0.177        0.480      0.37
xs1_vdd_via3      via3    1 cut    0.005        0.480      0.01
xm8_vddb_via3     via3    1 cut    0.147        0.480      0.31
xrd_vddb_via3     via3    1 cut    0.147        0.480      0.31
xrd_vdd_via1      via1    2 cuts   0.147        0.580      0.25
xrd_vddb_via1     via1    2 cuts   0.147        0.580      0.25
xm1_vss_via3      via3    1 cut    0.071        0.480      0.15
xrb_vss_via3      via3    1 cut    0.071        0.480      0.15
xm14_vss_via3     via3    1 cut    0.036        0.480      0.07
xm5_vss_via3      via3    1 cut    0.145        0.480      0.30
xm7_vss_via3      via3    1 cut    0.147        0.480      0.31
xm10_vss_via3     via3    1 cut    0.142        0.480      0.30
xd4_vss_via3      via3    1 cut    0.177        0.480      0.37
xs2_vss_via3      via3    1 cut    0.005        0.480      0.01
xm8_drain_mcon    mcon    14 cuts  0.147        5.040      0.03
xm8_drain_via1    via1    6 cuts   0.147        1.740      0.08
xm8_source_mcon   mcon    14 cuts  0.147        5.040      0.03
xm8_source_via1   via1    6 cuts   0.147        1.740      0.08
xm10_drain_mcon   mcon    14 cuts  0.142        5.040      0.03
xm10_drain_via1   via1    6 cuts   0.142        1.740      0.08
xm10_source_mcon  mcon    14 cuts  0.142        5.040      0.03
xm10_source_via1  via1    6 cuts   0.142        1.740      0.08
xm12_drain_mcon   mcon    14 cuts  0.177        5.040      0.04
xm12_drain_via1   via1    6 cuts   0.177        1.740      0.10
================  ======  =======  ===========  =========  =====

The macro's own paths read as below.

===============  ======  ========  ===========  =========  =====
Path             Layer   Drawn     Current, mA  Limit, mA  Ratio
===============  ======  ========  ===========  =========  =====
vdd_row          metal5  4.00 um   3.570        40.680     0.09
vdd_strap        metal5  4.00 um   23.049       40.680     0.57
vdd_seam         metal5  4.00 um   7.100        40.680     0.17
vdd_match_stub   metal3  2.00 um   3.570        13.600     0.26
vdd_match_via3   via3    51 cuts   3.570        24.480     0.15
vdd_match_via4   via4    4 cuts    3.570        9.960      0.36
vdd_bias_via4    via4    2 cuts    0.800        4.980      0.16
vdd_outbuf_via2  via2    45 cuts   5.240        21.600     0.24
vdd_outbuf_via3  via3    45 cuts   5.240        21.600     0.24
vdd_outbuf_via4  via4    4 cuts    5.240        9.960      0.53
vdd_cancel_via4  via4    8 cuts    7.100        19.920     0.36
vdd_cancel_pad   metal4  7.00 um   7.100        47.600     0.15
vdd_crown        metal5  4.00 um   3.610        40.680     0.09
vdd_rail_via4    via4    6 cuts    3.610        14.940     0.24
vddb_riser       metal4  3.00 um   3.610        20.400     0.18
vdd_decap_via4   via4    8 cuts    10.879       19.920     0.55
vdd_pin_via4     via4    14 cuts   10.879       34.860     0.31
vdd_pin_strap    metal5  4.00 um   23.049       40.680     0.57
vss_strap        metal5  4.00 um   12.172       40.680     0.30
vss_decap_via4   via4    7 cuts    10.879       17.430     0.62
vss_pin_via4     via4    7 cuts    10.879       17.430     0.62
vss_pin_strap    metal5  4.00 um   12.172       40.680     0.30
vss_bias_via4    via4    2 cuts    0.800        4.980      0.16
vss_outbuf_via2  via2    36 cuts   4.660        17.280     0.27
vss_outbuf_via3  via3    36 cuts   4.660        17.280     0.27
vss_outbuf_via4  via4    4 cuts    4.660        9.960      0.47
vss_in_bottom    metal5  8.00 um   14.280       81.360     0.18
vss_in_left      metal5  8.00 um   14.280       81.360     0.18
vss_in_m1_via2   via2    20 cuts   3.570        9.600      0.37
vss_in_m1_via3   via3    20 cuts   3.570        9.600      0.37
vss_in_m1_leg    metal4  2.80 um   3.570        19.040     0.19
vss_in_m1_via4   via4    4 cuts    3.570        9.960      0.36
vss_in_m2_foot   metal3  4.40 um   10.710       29.920     0.36
vss_in_m2_via3   via3    160 cuts  10.710       76.800     0.14
vss_in_m2_via4   via4    12 cuts   10.710       29.880     0.36
rfout_line       metal3  1.00 um   0.580        6.800      0.09
===============  ======  ========  ===========  =========  =====

7 Checks
========

Each block has its own configuration of kind analog (signoff/BLOCK.toml), which
runs DRC in the kit's KLayout deck and in Magic's full rules, LVS in netgen,
capacitance extraction, and its own rows on the block alone at the four
corners. The rows are given in the table below, from ``signoff run
signoff/BLOCK.toml`` of each block in the run of ``.ci/run`` in a fresh clone
of revision e18366d, whose circuit and drawing are those of this revision.

==========  =================  ====================================  ===================
Block       Row                Limit                                 Worst, extracted
==========  =================  ====================================  ===================
hf_match    s11_alone          worst S11 of the stage alone with an  -10.71 dB, ff_cold
                               M2 stand-in, at most -10 dB
hf_cancel   follower_share     I3/I2 from 0.55 to 0.80               0.632 to 0.710
hf_outbuf   follower_gain      gain from z to rfout at 900 MHz, at   -1.21 dB, tt
                               least -1.5 dB
hf_bias     startup_release    injector current after a 10 us        6.98e-4 uA, ff_cold
                               ramp, at most 1 uA
hf_bias     enable_release     injector current 40 us after en       6.98e-4 uA, ff_cold
                               rises, at most 1 uA
hf_rail     rail_attenuation   vdd to vddb at 0.4 GHz with the       -21.40 dB, ff_cold
                               bleed's current as load, at most
                               -20 dB
hf_decap    decap_capacitance  vdd to vss at 100 MHz, at least       102.24 pF, ss_hot
                               90 pF
==========  =================  ====================================  ===================

The follower_share row reads 0.671 at tt, 0.632 at ss_hot, 0.632 at ss_cold
and 0.710 at ff_cold, and follower_gain lies between -1.06 dB (ss_cold) and
-1.21 dB (tt). rail_attenuation reads -22.77 dB at tt, -23.92 dB at ss_hot
and -23.60 dB at ss_cold.
Every block passes DRC in both decks and LVS in the same runs, and the planted
fault m3_pocket_left_out is caught by LVS. The extracted wiring capacitance of
each block is given in the table below (signoff's ``CELL.wiring_fF`` of the
same runs), with the nodes that load the signal path most. The node figures
were read from the extraction of revision 5ca1903 and not read again; since
then hf_cancel's bleed source moved onto vddb (11 fF more wiring) and
hf_bias gained its enable switches.

==========  ==========  ================================================
Block       Wiring, fF  Nodes
==========  ==========  ================================================
hf_match    2120        rfin 31.5 fF and x 331.9 fF to vss
hf_cancel   704         x 51.1 fF to vss and 15.9 fF to z
hf_outbuf   561         rfout 146 fF in all
hf_bias     1185
hf_rail     2327
hf_decap    1789
==========  ==========  ================================================

The macro has its own configuration, signoff/hf_lna.toml, with the block
corners and ff_hot (ff, 1.98 V, 85 C, low resistors). It runs DRC in both
decks, LVS of the flat extraction against ip/hf_lna.spice and the block files,
capacitance extraction, the check of build/lef/hf_lna.lef, and three rows.
supply_peak takes the magnitude of Z from vdd to vss at the die, from 10 MHz to 10 GHz, with
1 nH bonds on vdd and vss, two on vss_in, rfin through 1 nH into 50 ohm, the
mixer load on rfout and en high through 1 kohm (benches/hf_lna.sp), and holds
its highest value to at most 1 dB over its value at 10 GHz. Above the corner
of the bonds and the decoupling, the magnitude of Z settles at hf_decap's damping
resistance, 17 units of 129 ohm in parallel at tt (7.6 ohm), so a peak above
that plateau is a resonance that the damping does not hold. off_current and
off_current_hot hold the supply current with en low to 1 uA at tt and 10 uA
at ff_hot (benches/off.sp, the mean of the last 0.5 ms of a 2 ms transient in
Gear integration). The planted fault en_crossed ties the gate of the enable
inverter's pull-down to its own output, in hf_bias's schematic and drawing
alike, and must fail off_current.

``signoff run signoff/hf_lna.toml`` in the same run of ``.ci/run`` ends in
SIGNOFF PASS. DRC is clean in both decks, LVS matches 171 devices and the
six ports, the extracted wiring is 8977 fF, and the LEF passes signoff's check
of size, pins and cover. supply_peak reads 0.28 to 0.41 dB over the five
corners, the highest at ss_hot. The off current is 0.011 uA at tt and 0.061 uA
at ff_hot, and en_crossed is caught. The extraction holds capacitance only, so
the row sees neither the resistance nor the inductance of the macro's straps.

8 Pictures
==========

``make pictures`` (scripts/layout_png.py, with KLayout's Python module and the
kit's layer properties) draws the macro and four of its blocks from their GDS into
doc/figures/BLOCK_layout.png. The pictures are committed with their generator.

.. image:: figures/hf_lna_layout.png
.. image:: figures/hf_match_layout.png
.. image:: figures/hf_cancel_layout.png
.. image:: figures/hf_outbuf_layout.png
.. image:: figures/hf_bias_layout.png
