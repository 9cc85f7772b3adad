# layout/funl_core.tcl: the drawn leaves of Funl (hand-written), four in one Magic Tcl script, each drawn with
# the kit's own device generators (sky130A.tcl, through magic::gencell):
#   funl_esd    the RF pad, its clamps and the clamps between the two ground pins
#   funl_bank   the 3-bit MIM bank (one unit cell, placed 1, 2 and 4 times)
#   funl_core   M1 with its dummies, MCX, M2, C1 and C2 from one unit array, CVC
#   funl_clamp  the RC-triggered supply clamp (MCL drawn finger by finger for its drain ballast)
# Magic in batch, from the project root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/funl_core.tcl
# Writes build/layout/funl_esd.gds, funl_bank.gds, funl_core.gds and funl_clamp.gds. funl_core sets Magic's
# units and snap for itself; funl_clamp gives every coordinate in um.

# ==============================================================================================================
# funl_esd
# ==============================================================================================================
# funl_esd: the RF input pad with its ESD clamps (schematic xschem/funl_esd.sch), drawn with the kit's own
# device generators; writes build/layout/funl_esd.gds. Sizes in um.
#
# Floorplan: the 60 x 60 um met5 pad on the left; beside it one column of clamps with PAD in its middle:
#   VDD bus | MP1 (drains down) | PAD strap, m2 to m5, into the pad | MN1 (drains up) | VSSI bus |
#   MN2 and MN3 side by side (VSSI up, VSS down) | VSS bus | the ground diodes DD (12 of its 16 stripes) and DN |
#   a second VSSI bus, joined to the first by a strap left of the clamps.
# Right of the clamps, the snubber between the grounds (funl_esd_snub): CD, then RD over DD.
# Each clamp's 29 source/drain strips rise to m2 fingers, drains in one half and sources in the other, which
# join 14 um wide m2 bars past the guard ring; the bars run straight on into the strap or a bus (about 5 um).
# Nothing but PAD's own metal lies under the pad and the strap: PAD's capacitance is the pad's own to the
# substrate (about 31 fF extracted) and the two clamps'.

# Paint LAYER over the rectangle (x1, y1) - (x2, y2).
proc funl_esd_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# One clamp: 28 fingers of W 5 um at L 0.18 um, its guard ring the body tie, placed with its centre near
# (x, y). up = 1 puts the drains on the upper m2 bar (else the sources); the gates join the sources through
# m1 bars over the poly contacts and the two end strips (always sources, as the schematic's as/ad count).
# body = "top" or "bot": the side where the ring meets the body net's bar. The bars run to ytop and ybot.
proc funl_esd_mos {kind name x y up body ytop ybot} {
    set s [cif scale out]
    set x0 [format %.3f [expr {$x - 7.29}]]
    set y0 [format %.3f [expr {$y - 3.3}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    set vt [expr {$body eq "top" ? 100 : 0}]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w 5 l 0.18 nf 28 guard 1 \
        viagt $vt viagb [expr {100 - $vt}]
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set cx [expr {($bx1 + $bx2) / 2.0 * $s}]
    set cy [expr {($by1 + $by2) / 2.0 * $s}]
    set by1s [expr {$by1 * $s}]
    set by2s [expr {$by2 * $s}]
    # poly contact rows sit this far outside the diffusion (kit generator, L below min_allc)
    set g [expr {$kind eq "nfet" ? 0.16 : 0.205}]
    set xl [expr {$cx - 14 * 0.48}]
    set xr [expr {$cx + 14 * 0.48}]
    # gate bars and the end strips carried to them
    funl_esd_rect m1 [expr {$xl - 0.115}] [expr {$cy - 2.5 - $g - 0.23}] [expr {$xr + 0.115}] [expr {$cy - 2.5 - $g}]
    funl_esd_rect m1 [expr {$xl - 0.115}] [expr {$cy + 2.5 + $g}] [expr {$xr + 0.115}] [expr {$cy + 2.5 + $g + 0.23}]
    foreach xs [list $xl $xr] {
        funl_esd_rect m1 [expr {$xs - 0.115}] [expr {$cy - 2.5 - $g}] [expr {$xs + 0.115}] [expr {$cy + 2.5 + $g}]
    }
    # each strip climbs to m2 in its own half (drains are the odd strips) and runs on, 0.3 um wide, to a bar
    # past the ring: no m2 lies over the other net's strips (PAD's capacitance to the sources). The m1 under
    # each via is widened to the via's 0.26 um and carried 0.05 um past its ends (via.5a).
    for {set i 0} {$i <= 28} {incr i} {
        set xs [expr {$cx + ($i - 14) * 0.48}]
        if {($i % 2 == 1) == ($up == 1)} {
            funl_esd_rect m1 [expr {$xs - 0.13}] [expr {$cy + 0.25}] [expr {$xs + 0.13}] [expr {$cy + 2.5}]
            funl_esd_rect via1 [expr {$xs - 0.13}] [expr {$cy + 0.3}] [expr {$xs + 0.13}] [expr {$cy + 2.45}]
            funl_esd_rect m2 [expr {$xs - 0.15}] [expr {$cy + 0.2}] [expr {$xs + 0.15}] $by2s
        } else {
            funl_esd_rect m1 [expr {$xs - 0.13}] [expr {$cy - 2.5}] [expr {$xs + 0.13}] [expr {$cy - 0.25}]
            funl_esd_rect via1 [expr {$xs - 0.13}] [expr {$cy - 2.45}] [expr {$xs + 0.13}] [expr {$cy - 0.3}]
            funl_esd_rect m2 [expr {$xs - 0.15}] $by1s [expr {$xs + 0.15}] [expr {$cy - 0.2}]
        }
    }
    # the ring (body tie) meets its net's bar, which covers it
    if {$body eq "top"} {
        set yr [expr {$by2s - 0.265}]
        set by2s [expr {$yr - 0.16}]
    } else {
        set yr [expr {$by1s + 0.265}]
        set by1s [expr {$yr + 0.16}]
    }
    funl_esd_rect m1 [expr {$cx - 7.05}] [expr {$yr - 0.16}] [expr {$cx + 7.05}] [expr {$yr + 0.16}]
    funl_esd_rect via1 [expr {$cx - 6.95}] [expr {$yr - 0.16}] [expr {$cx + 6.95}] [expr {$yr + 0.16}]
    funl_esd_rect m2 [expr {$cx - 7.0}] $by2s [expr {$cx + 7.0}] $ytop
    funl_esd_rect m2 [expr {$cx - 7.0}] $ybot [expr {$cx + 7.0}] $by1s
}

# A ground or supply bus in m2 and m3 (via2 between them), labelled as a port on m3 at its right end.
proc funl_esd_bus {name idx x1 y1 x2 y2} {
    funl_esd_rect m2 $x1 $y1 $x2 $y2
    funl_esd_rect m3 $x1 $y1 $x2 $y2
    funl_esd_rect via2 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    funl_esd_rect m3 [expr {$x2 - 2.0}] $y1 $x2 $y2
    label $name c m3
    port make $idx
}

# One kit device through its generator, turned by orient (a Magic command, or ""), its lower left moved to
# (x, y); returns its bounding box in um.
proc funl_esd_dev {name x y orient gen args} {
    box values 0um 0um 0um 0um
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$orient ne ""} { eval $orient }
    box values ${x}um ${y}um ${x}um ${y}um
    select cell $name
    move to ${x}um ${y}um
    set s [cif scale out]
    set bb {}
    foreach v [box values] { lappend bb [expr {$v * $s}] }
    select clear
    return $bb
}

# The snubber right of the clamps (schematic: CD, RD, DD): VSSI - CD - SNB - RD - VSS, and DD from VSS to VSSI.
#   CD  one 50 x 50 um cap_mim_m3_1 (5.04 pF), mirrored so that its bottom-plate contact faces the clamps; its
#       bottom plate (m3) is VSSI, joined to the VSSI bus in m3, so the plate's capacitance to the substrate
#       (also VSSI) is shorted. Its top plate (m4) is SNB and leaves on its right in m4.
#   RD  res_generic_po 38 um wide, 7.1 um long, turned so that its heads stand upright: SNB's head on the left
#       (via stack up to the m4 strap), VSS's head on the right (m2 down to the VSS bus).
#   DD  diode_pd2nw_05v5, 4 stripes of p+ 2 x 10 um under RD: the anodes (VSS) join in m1 along its foot;
#       the n-wells' taps (VSSI), its substrate ring and RD's ring join in m1 and reach CD's plate in m3.
# Offsets from the bounding boxes are the generators' own (read from their GDS).
proc funl_esd_snub {} {
    lassign [funl_esd_dev CD 99 7.0 sideways sky130_fd_pr__cap_mim_m3_1 w 50 l 50 wmax 50 lmax 50] cx1 cy1 cx2 cy2
    lassign [funl_esd_dev RD 152 19 "clockwise 90" sky130_fd_pr__res_generic_po w 38 l 7.1 guard 1 \
        viagl 100 viagr 100] rx1 ry1 rx2 ry2
    lassign [funl_esd_dev DD 152 6 "" sky130_fd_pr__diode_pd2nw_05v5 w 2 l 10 nx 4 guard 1 viagt 100] dx1 dy1 dx2 dy2
    # VSSI: the bus's m3 on into CD's bottom plate
    funl_esd_rect m3 96.0 15 [expr {$cx1 + 1.0}] 20
    # SNB: RD's left head (m1) up a stack (via1, via2, via3 apart) to an m4 strap from CD's top plate
    set hx1 [expr {$rx1 + 0.88}]
    set hx2 [expr {$rx1 + 2.925}]
    set hy1 [expr {$ry1 + 0.85}]
    set hy2 [expr {$ry2 - 0.85}]
    funl_esd_rect m2 $hx1 [expr {$hy1 + 1.0}] $hx2 [expr {$hy2 - 1.0}]
    funl_esd_rect via1 [expr {$hx1 + 0.1}] [expr {$hy1 + 1.2}] [expr {$hx2 - 0.1}] [expr {$hy1 + 9.0}]
    funl_esd_rect m3 $hx1 [expr {$hy1 + 10.0}] $hx2 [expr {$hy2 - 1.0}]
    funl_esd_rect via2 [expr {$hx1 + 0.1}] [expr {$hy1 + 10.2}] [expr {$hx2 - 0.1}] [expr {$hy1 + 18.0}]
    funl_esd_rect m4 [expr {$cx2 - 1.0}] [expr {$hy1 + 19.0}] $hx2 [expr {$hy2 - 1.0}]
    funl_esd_rect via3 [expr {$hx1 + 0.1}] [expr {$hy1 + 19.2}] [expr {$hx2 - 0.1}] [expr {$hy2 - 1.2}]
    # VSS: RD's right head into an m2 strip down to the VSS bus
    set vx1 [expr {$rx2 - 2.925}]
    set vx2 [expr {$rx2 - 0.88}]
    funl_esd_rect m2 $vx1 0.5 $vx2 $hy2
    funl_esd_rect via1 [expr {$vx1 + 0.1}] [expr {$hy1 + 0.2}] [expr {$vx2 - 0.1}] [expr {$hy2 - 0.2}]
    # VSS: DD's anodes down in m1 over its rings to an m1 bar along its foot, which meets the m2 strip
    for {set k 0} {$k < 4} {incr k} {
        set ax [expr {$dx1 + 1.41 + $k * 3.66}]
        funl_esd_rect m1 $ax [expr {$dy1 + 0.2}] [expr {$ax + 1.94}] [expr {$dy1 + 2.0}]
    }
    funl_esd_rect m1 [expr {$dx1 + 1.41}] [expr {$dy1 + 0.2}] [expr {$dx1 + 14.33}] [expr {$dy1 + 1.5}]
    funl_esd_rect via1 [expr {$vx1 + 0.1}] [expr {$dy1 + 0.3}] [expr {$vx2 - 0.1}] [expr {$dy1 + 1.2}]
    # VSSI: DD's n-tap rings, its substrate ring and RD's ring in one m1 bar, up to m3 and into CD's plate
    set gy1 [expr {$dy2 - 1.07}]
    set gy2 [expr {$ry1 + 0.38}]
    funl_esd_rect m1 [expr {$dx1 + 0.29}] $gy1 [expr {$dx1 + 15.45}] $gy2
    funl_esd_rect via1 [expr {$dx1 + 0.4}] [expr {$gy1 + 0.1}] [expr {$dx1 + 4.0}] [expr {$gy2 - 0.1}]
    funl_esd_rect m2 [expr {$cx2 + 0.1}] $gy1 [expr {$dx1 + 4.5}] $gy2
    funl_esd_rect m3 [expr {$cx2 - 0.4}] $gy1 [expr {$dx1 + 0.3}] $gy2
    funl_esd_rect via2 [expr {$cx2 + 0.2}] [expr {$gy1 + 0.1}] [expr {$dx1 + 0.2}] [expr {$gy2 - 0.1}]
}

# A ground diode below the VSS bus (review C2: the path between the grounds for 1.33 A either way): nx stripes of
# 0.5 x l um from the kit's generator (narrow: the edge carries a strike's current and the area only adds
# capacitance between the grounds), turned upside down so that its stripes (the VSS terminal, p+ in DD, n+ in DN)
# reach up to the VSS bus in m2, and its rings (VSSI: DD's n-well taps, DN's p+ rings, the substrate ring) meet in
# one m1 bar along its foot that drops in m2 into the VSSI bus below. Offsets are the generator's (read from its
# GDS): stripes' m1 0.44 um wide at 1.355 + 2.16 k, the rings' m1 0.095 to 1.015 from the turned foot.
proc funl_esd_gdiode {name x gen nx l} {
    lassign [funl_esd_dev $name $x -36.0 upsidedown $gen w 0.5 l $l nx $nx guard 1 viagt 100] x1 y1 x2 y2
    for {set k 0} {$k < $nx} {incr k} {
        set sx [expr {$x1 + 1.355 + 2.16 * $k}]
        funl_esd_rect via1 [expr {$sx + 0.09}] [expr {$y2 - 6.0}] [expr {$sx + 0.35}] [expr {$y2 - 1.6}]
    }
    funl_esd_rect m2 [expr {$x1 + 1.2}] [expr {$y2 - 6.2}] [expr {$x2 - 1.2}] 1.0
    funl_esd_rect m1 [expr {$x1 + 0.235}] [expr {$y1 + 0.095}] [expr {$x2 - 0.235}] [expr {$y1 + 1.015}]
    funl_esd_rect via1 [expr {$x1 + 0.5}] [expr {$y1 + 0.2}] [expr {$x2 - 0.5}] [expr {$y1 + 0.91}]
    funl_esd_rect m2 [expr {$x1 + 0.235}] -42.5 [expr {$x2 - 0.235}] [expr {$y1 + 1.015}]
}

proc funl_esd_draw {} {
    load funl_esd -silent
    drc off
    # The pad: a ball bond of 25 um gold wire is about 50 um across, so the passivation opening is 54 x 54 um
    # (2 um of placement tolerance a side) and met5 encloses it by 3 um; the smallest pad that a bondwire
    # takes keeps PAD's capacitance to the substrate low (about 6 aF/um2 of met5 plus its edge).
    funl_esd_rect m5 0 0 60 60
    funl_esd_rect glass 3 3 57 57
    funl_esd_rect m5 20 20 40 40
    label PAD c m5
    port make 1
    # The clamps (x, y their centres)
    funl_esd_mos nfet MN2 72 10 0 top 15 0.5
    funl_esd_mos nfet MN3 88.2 10 1 top 15 0.5
    funl_esd_mos nfet MN1 72 25 1 bot 37.4 20
    funl_esd_mos pfet MP1 72 41 0 top 46 29
    # PAD strap: m2 (the bars above) up to m5 between MN1 and MP1, and on into the pad
    funl_esd_rect m3 64.5 29.3 79.5 36.9
    funl_esd_rect m4 64.5 29.3 79.5 36.9
    funl_esd_rect m5 55 29.3 79.5 36.9
    funl_esd_rect via2 64.8 29.6 79.2 36.6
    funl_esd_rect via3 64.8 29.6 79.2 36.6
    funl_esd_rect via4 64.9 29.7 79.1 36.5
    # Buses: VSS under MN2 and MN3 (and on under the snubber and over the ground diodes), VSSI between them and
    # MN1, VDD above MP1
    funl_esd_bus VSS 4 64.5 0.5 168.5 5.5
    funl_esd_bus VSSI 3 60.5 15 96.5 20
    funl_esd_bus VDD 2 64.5 46 96.5 51
    funl_esd_snub
    # The ground diodes below the VSS bus: DD's other 12 stripes (0.5 x 31.5 um; with the 4 under RD, 269 um2
    # and 864 um of edge, the schematic's one DD) and DN (16 stripes of 0.5 x 26.5 um, 864 um of edge). Under them
    # a second VSSI bus (m2, m3, 6 um), joined to the first by a strap (m2 to m4, 3.5 um) left of the clamps,
    # clear of the pad.
    funl_esd_gdiode DDB 65 sky130_fd_pr__diode_pd2nw_05v5 12 31.5
    funl_esd_gdiode DN 95 sky130_fd_pr__diode_pw2nd_05v5 16 26.5
    funl_esd_rect m2 60.5 -43.0 132.0 -37.0
    funl_esd_rect m3 60.5 -43.0 132.0 -37.0
    funl_esd_rect via2 60.8 -42.7 131.7 -37.3
    foreach l {m2 m3 m4} { funl_esd_rect $l 60.5 -43.0 64.0 20 }
    funl_esd_rect via2 60.8 -42.7 63.7 19.7
    funl_esd_rect via3 60.8 -42.7 63.7 19.7
    select top cell
    file mkdir build/layout
    gds write build/layout/funl_esd.gds
}


# ==============================================================================================================
# funl_bank
# ==============================================================================================================
# funl_bank: the 3-bit binary MIM bank on the drain tank (xschem/funl_bank.sch), drawn with the kit's generators.
# Writes build/layout/funl_bank.gds.
#
# One unit cell, funl_bank_unit, drawn seven times in a row at an 18.1 um pitch: a 15 x 15 um cap_mim_m3_1 over
# its 120 um switch (nfet_01v8, 24 fingers of 5 um, L 0.15) with its substrate ring. Unit 0 is bit 0, units 1-2
# bit 1, units 3-6 bit 2; every switch has the same orientation.
# Layers, top down: D on a met4 + met5 bus along the top edge (5 um tall, the full width, joined to every top
# plate over 14.6 um: the RF drain node, short and wide); the bottom plates (met3) are the bits' X nodes, joined
# in met3 between units of one bit; in each switch, X on a met2 bar over the drains' upper half, up to the plate
# through a met3 strap, and VSS on a met2 bar over the sources' lower half, straight down into the VSS bus.
# Below the row: the VSS bus (met2), the gate lines B0 B1 B2 (met3), then each bit's divider, which holds its X
# at VDD/2 while the bit is off: two res_high_po_0p35 side by side, RH (X to VDD) under the unit's met4 contact
# strip, where the met4 drop from the bit's plate lands on its X terminal, and RL (X to VSS) to its right, its X
# terminal joined to RH's in met2; last the VDD bus (met1). Each resistor is 13 snake segments of 7.1 um at
# 0.35 um, which Magic extracts as 89.7 um (90 kohm at tt, as 190 um at 0.69 um, with a quarter of the area);
# keep l on the 0.01 um grid (an odd 0.005 step extracted 3 um longer at 0.69 um). RH's lower terminal drops into
# the VDD bus; RL's joins its ring in met1. Each ring's met1 side rises in met2 into the VSS bus.
# The switch rings and the resistors' rings are the substrate ties, all to VSS; there is no n-well.

proc funl_bank_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via stack at a point, from met1 (li if li = 1) up to met4, each level with its metal pad.
proc funl_bank_stack {x y {li 0}} {
    if {$li} {funl_bank_rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]}
    funl_bank_rect m1 [expr {$x-0.2}] [expr {$y-0.4}] [expr {$x+0.2}] [expr {$y+0.4}]
    funl_bank_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    funl_bank_rect m2 [expr {$x-0.2}] [expr {$y-0.4}] [expr {$x+0.2}] [expr {$y+0.4}]
    funl_bank_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    funl_bank_rect m3 [expr {$x-0.22}] [expr {$y-0.4}] [expr {$x+0.22}] [expr {$y+0.4}]
    funl_bank_rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc funl_bank_draw {} {
    set P 18.1        ;# unit pitch: capm.11 keeps 1.34 um from a capm to the next bit's bottom plate
    set bits {0 1 1 2 2 2 2}
    set n [llength $bits]
    set W [expr {($n - 1) * $P + 16.86}]
    set yr -14.5      ;# the dividers' row: the resistors' rings end 0.06 um under the switch cells (-6.0)

    # ---- the unit cell: switch ring at (1.6, 0), plate at (0, 7.2) ----
    load funl_bank_unit -force
    box values 1.6um 0um 1.6um 0um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 ms w 5 l 0.15 nf 24 guard 1 full_metal 1 viagb 100
    box values 0um 7.2um 0um 7.2um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cu w 15 l 15
    # source and drain strips widened to 0.26 um for via1; sources (13 strips, the outer ones) at even i
    for {set i 0} {$i <= 24} {incr i} {
        set x [expr {2.17 + 0.48 * $i}]
        funl_bank_rect m1 [expr {$x-0.13}] 0.785 [expr {$x+0.13}] 5.785
        set ys [expr {$i % 2 ? {3.58 4.08 4.58 5.08} : {1.33 1.83 2.33 2.73}}]
        foreach y $ys {funl_bank_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]}
    }
    # gate: the alternating poly contacts joined by a met1 bar above and below, and a met1 riser on the right
    funl_bank_rect m1 2.745 5.945 14.95 6.175
    funl_bank_rect m1 2.265 0.395 14.95 0.625
    funl_bank_rect m1 14.55 -6.0 14.95 6.175
    # VSS: met2 bar over the sources, down over the ring's met1 (via1 to it) and into the VSS bus
    funl_bank_rect m2 1.9 -0.6 13.96 2.985
    funl_bank_rect m1 1.9 -0.2 13.96 0.2
    for {set x 2.3} {$x < 13.7} {set x [expr {$x + 0.8}]} {
        funl_bank_rect via1 [expr {$x-0.13}] -0.13 [expr {$x+0.13}] 0.13
    }
    # X: met2 bar over the drains, via2 to a met3 strap that joins the bottom plate
    funl_bank_rect m2 1.9 3.285 13.96 5.585
    funl_bank_rect m3 1.9 3.285 13.96 7.4
    for {set x 2.3} {$x < 13.7} {set x [expr {$x + 0.8}]} {
        foreach y {3.65 4.45 5.2} {
            funl_bank_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
        }
    }
    # D: the top plate's met4 carried up to the bus
    funl_bank_rect m4 0.395 22.0 15.005 23.05

    # ---- the bank ----
    load funl_bank -force
    for {set u 0} {$u < $n} {incr u} {
        set x0 [expr {$u * $P}]
        box values ${x0}um 0um ${x0}um 0um
        getcell funl_bank_unit child 0 0 parent ${x0}um 0um
        set b [lindex $bits $u]
        # gate riser to its bit's line: via1 and via2 at the line
        set yb [expr {-3.75 - 0.8 * $b}]
        set xg [expr {$x0 + 14.75}]
        funl_bank_rect via1 [expr {$xg-0.13}] [expr {$yb-0.13}] [expr {$xg+0.13}] [expr {$yb+0.13}]
        funl_bank_rect m2 [expr {$xg-0.2}] [expr {$yb-0.25}] [expr {$xg+0.2}] [expr {$yb+0.25}]
        funl_bank_rect via2 [expr {$xg-0.14}] [expr {$yb-0.14}] [expr {$xg+0.14}] [expr {$yb+0.14}]
        # bottom plates of one bit joined in met3
        if {$u > 0 && [lindex $bits [expr {$u-1}]] == $b} {
            funl_bank_rect m3 [expr {$x0 - $P + 16.8}] 7.2 [expr {$x0 + 0.1}] 22.6
        }
        # units 0, 2 and 4 carry their bit's divider, both resistors flipped so that their X terminal is the
        # upper left one (offsets from the generator's GDS, the cell placed at (xr, yr) and flipped)
        if {$u in {0 2 4}} {
            set xh [expr {$x0 + 15.86}]   ;# RH: its X terminal at x0 + 16.6, under the met4 contact strip
            set xl [expr {$xh + 12.86}]   ;# RL: 1 um right of RH's ring
            foreach {name xr} [list rh$b $xh rl$b $xl] {
                box values ${xr}um ${yr}um ${xr}um ${yr}um
                magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l 7.1 nx 13 snake 1 viagl 100
                select cell $name
                sideways
                # the lower terminal's contact; the ring's met1 side (the right) up in met2 into the VSS bus
                set xv [expr {$xr + 10.7}]
                funl_bank_rect mcon [expr {$xv-0.085}] [expr {$yr+1.2}] [expr {$xv+0.085}] [expr {$yr+1.37}]
                set xs [expr {$xr + 11.44}]
                funl_bank_rect m1 [expr {$xs-0.15}] [expr {$yr+7.1}] [expr {$xs+0.15}] [expr {$yr+8.2}]
                funl_bank_rect m2 [expr {$xs-0.2}] [expr {$yr+7.1}] [expr {$xs+0.2}] -1.0
                foreach y {7.5 7.9} {
                    set yy [expr {$yr + $y}]
                    funl_bank_rect via1 [expr {$xs-0.13}] [expr {$yy-0.13}] [expr {$xs+0.13}] [expr {$yy+0.13}]
                }
            }
            # X: RH's upper terminal on the met4 drop from the plate's contact strip; RL's up to met2 and
            # joined to RH's in met2 (below both risers)
            set yt [expr {$yr + 6.585}]
            funl_bank_stack [expr {$xh + 0.74}] $yt 1
            funl_bank_rect m4 [expr {$x0 + 16.36}] [expr {$yt - 0.4}] [expr {$x0 + 16.84}] 7.4
            set xt [expr {$xl + 0.74}]
            funl_bank_rect mcon [expr {$xt-0.085}] [expr {$yt-0.085}] [expr {$xt+0.085}] [expr {$yt+0.085}]
            funl_bank_rect m1 [expr {$xt-0.2}] [expr {$yt-0.4}] [expr {$xt+0.2}] [expr {$yt+0.4}]
            funl_bank_rect via1 [expr {$xt-0.13}] [expr {$yt-0.13}] [expr {$xt+0.13}] [expr {$yt+0.13}]
            funl_bank_rect m2 [expr {$xh + 0.54}] [expr {$yt-0.2}] [expr {$xt+0.2}] [expr {$yt+0.2}]
            # RH's lower terminal down into the VDD bus; RL's joined in met1 to its ring's met1 side (VSS)
            funl_bank_rect m1 [expr {$xh+10.5}] [expr {$yr-1.2}] [expr {$xh+10.9}] [expr {$yr+1.9}]
            funl_bank_rect m1 [expr {$xl+10.5}] [expr {$yr+0.9}] [expr {$xl+11.555}] [expr {$yr+1.9}]
        }
    }
    # buses: VSS (met2), gate lines (met3), VDD (met1), D (met4 + met5 with via4)
    funl_bank_rect m2 0 -3.3 $W -0.5
    foreach b {0 1 2} {
        set yb [expr {-3.75 - 0.8 * $b}]
        funl_bank_rect m3 0 [expr {$yb-0.25}] $W [expr {$yb+0.25}]
    }
    funl_bank_rect m1 0 [expr {$yr - 2.8}] $W [expr {$yr - 1.0}]
    funl_bank_rect m4 0 23.0 $W 28.0
    funl_bank_rect m5 0 23.0 $W 28.0
    for {set x 1.0} {$x < $W - 1.5} {set x [expr {$x + 2.4}]} {
        foreach y {23.4 25.4} {funl_bank_rect via4 $x $y [expr {$x+1.18}] [expr {$y+1.18}]}
    }
    # port labels on metal, in the schematic's pin order
    set i 1
    foreach {name layer x1 y1 x2 y2} [list D m5 [expr {$W/2-1}] 24.5 [expr {$W/2+1}] 26.5 \
            B0 m3 0 -4.0 0.5 -3.5   B1 m3 0 -4.8 0.5 -4.3   B2 m3 0 -5.6 0.5 -5.1 \
            VDD m1 0 [expr {$yr - 2.8}] 1 [expr {$yr - 1.0}]   VSS m2 0 -3.3 1 -0.5] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make $i
        incr i
    }
    file mkdir build/layout
    gds write build/layout/funl_bank.gds
}


# ==============================================================================================================
# funl_core
# ==============================================================================================================
# funl_core: the RF core (xschem/funl_core.sch) in Magic, with the kit's own device generators.
# It writes build/layout/funl_core.gds. Floorplan (y up): the C2 rows at the bottom, the C1 row above them with
# OUT on the m4 strap between the two, the D strap, then the top row: MCX | M1 over M2 in one tap ring | CVC.
# In the ring: S bus (m2), M1 (G bars m1, dummy end fingers), N1 plate (m2), M2 (VCAS bars m1), D bus (m2).

# Sizes: one line each, the schematic's (xschem/funl_core.sch gives each one's reason).
set funl_core_p(wf1)  2.25   ;# M1 finger width (um): the bias replica (funl_bias MR) is one such finger
set funl_core_p(wf2)  4.2    ;# M2 (cascode) finger width (um): 201.6 um at L 0.25 keeps VGS2 and VCAS's headroom
set funl_core_p(l2)   0.25   ;# M2's length (um): the cascode's output conductance low, so D stops moving R'S
set funl_core_p(pp2)  0.54   ;# the generator's finger pitch at M2's length (0.48 at L 0.15; width = nf x pitch + 0.29)
set funl_core_p(nf1)  48     ;# M1 fingers at L 0.15 (108 um), plus one dummy finger at each end
set funl_core_p(nf2)  48     ;# M2 (cascode) fingers at L 0.25 (201.6 um)
set funl_core_p(wx)   4.3    ;# MCX finger width (um)
set funl_core_p(nfx)  5      ;# MCX fingers at L 0.5 (21.5 um: Ct centred on the extracted core)
set funl_core_p(lx)   0.5    ;# MCX length
set funl_core_p(cu)   30.6   ;# C1/C2 unit side (um), cap_mim_m3_1
set funl_core_p(nc1)  5      ;# C1 units (D to OUT)
set funl_core_p(nc2)  9      ;# C2 units (OUT to VSS)
set funl_core_p(ncol) 6      ;# columns of the unit array (C1 in one row of at most ncol)
set funl_core_p(cv)   30.0   ;# CVC unit side (um)
set funl_core_p(ncv)  3      ;# CVC units (VCAS to VSSI)

# Paint a rectangle (um) with each layer named.
proc funl_core_r {x0 y0 x1 y1 args} {
    box values $x0 $y0 $x1 $y1
    foreach l $args { paint $l }
}

# One kit device through its generator, lower left at (x, y); returns the generated cell's name.
proc funl_core_dev {name x y dev args} {
    box values $x $y $x $y
    magic::gencell sky130::$dev $name {*}$args
    return [instance list celldef $name]
}

# A via stack from metal lo to hi on one box: metals on the whole box, odd and even vias side by side (no
# via sits straight on the one below it).
proc funl_core_stack {x0 y0 x1 y1 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} { funl_core_r $x0 $y0 $x1 $y1 m$k }
    set xm [expr {($x0 + $x1) / 2.0}]
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k % 2} { funl_core_r [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$xm - 0.2}] [expr {$y1 - 0.1}] via$k
        } else { funl_core_r [expr {$xm + 0.2}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] via$k }
    }
}

# A substrate tap ring (VSSI): p+ tap with contacts inside, li and m1 with mcon outside, width 1.2 um.
proc funl_core_ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0+1.2}] $x0 [expr {$y1-1.2}] $x1 $y1 \
                          $x0 $y0 [expr {$x0+1.2}] $y1 [expr {$x1-1.2}] $y0 $x1 $y1] {
        funl_core_r $a $b $c $d li m1
    }
    # tap in the inner half, contacts to m1 in the outer half
    foreach {a b c d} [list [expr {$x0+0.6}] [expr {$y0+0.6}] [expr {$x1-0.6}] [expr {$y0+1.2}] \
                          [expr {$x0+0.6}] [expr {$y1-1.2}] [expr {$x1-0.6}] [expr {$y1-0.6}] \
                          [expr {$x0+0.6}] [expr {$y0+0.6}] [expr {$x0+1.2}] [expr {$y1-0.6}] \
                          [expr {$x1-1.2}] [expr {$y0+0.6}] [expr {$x1-0.6}] [expr {$y1-0.6}]] {
        funl_core_r $a $b $c $d psd
    }
    foreach {a b c d} [list [expr {$x0+0.75}] [expr {$y0+0.75}] [expr {$x1-0.75}] [expr {$y0+1.05}] \
                          [expr {$x0+0.75}] [expr {$y1-1.05}] [expr {$x1-0.75}] [expr {$y1-0.75}] \
                          [expr {$x0+0.75}] [expr {$y0+0.75}] [expr {$x0+1.05}] [expr {$y1-0.75}] \
                          [expr {$x1-1.05}] [expr {$y0+0.75}] [expr {$x1-0.75}] [expr {$y1-0.75}]] {
        funl_core_r $a $b $c $d psc
    }
    foreach {a b c d} [list [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y0+0.45}] \
                          [expr {$x0+0.15}] [expr {$y1-0.45}] [expr {$x1-0.15}] [expr {$y1-0.15}] \
                          [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x0+0.45}] [expr {$y1-0.15}] \
                          [expr {$x1-0.45}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]] {
        funl_core_r $a $b $c $d viali
    }
}

proc funl_core_draw {} {
    upvar #0 funl_core_p p
    set wf $p(wf1); set wf2 $p(wf2); set nf1 $p(nf1); set nf2 $p(nf2); set wx $p(wx); set nfx $p(nfx)
    if {$nf1 % 2 || $nf2 % 2} { error "funl_core: M1 and M2 need even finger counts (source strips at both ends)" }
    cellname create funl_core
    load funl_core
    units microns
    snap internal
    set pp 0.48                      ;# the generator's finger pitch at L 0.15
    set px 0.79                      ;# and at MCX's L 0.5

    # ---- unit array: rows of C2, the C1 row, then the top row (y0) ----
    set a $p(cu); set ncol $p(ncol); set nc1 $p(nc1); set nc2 $p(nc2)
    if {$nc1 > $ncol} { error "funl_core: C1 is one row of at most ncol units" }
    set uw [expr {$a + 1.86}]; set uh [expr {$a + 0.4}]   ;# a unit's m3 (bottom plate) extent
    set PX [expr {$uw + 2.0}]; set PY [expr {$uh + 3.5}]  ;# 3.5 um between rows: the OUT and D straps
    set r2 [expr {($nc2 + $ncol - 1) / $ncol}]
    set y1 [expr {$r2 * $PY}]; set y0 [expr {($r2 + 1) * $PY}]
    set xr [expr {($ncol - 1) * $PX + $uw}]               ;# right edge of the array
    set ucell ""
    for {set k 0} {$k < $nc1 + $nc2} {incr k} {
        if {$k < $nc1} { set x [expr {$k * $PX}]; set y $y1 } else {
            set j [expr {$k - $nc1}]
            set x [expr {($j % $ncol) * $PX}]; set y [expr {($r2 - 1 - $j / $ncol) * $PY}]
        }
        if {$ucell eq ""} {
            set ucell [funl_core_dev cu0 $x $y sky130_fd_pr__cap_mim_m3_1 w $a l $a wmax $a lmax $a nx 1 ny 1]
        } else { box values $x $y $x $y; getcell $ucell }
        # top-plate tab (m4) up to the strap or the unit above: D for C1, OUT for C2
        set ytop [expr {$k < $nc1 ? $y0 - 0.75 : $y + $PY + 2.0}]
        if {$k >= $nc1 && $y + $PY >= $y1} { set ytop [expr {$y1 - 0.75}] }
        funl_core_r [expr {$x + 0.395}] [expr {$y + $a - 0.2}] [expr {$x + $a - 0.195}] $ytop m4
        # C1: bottom-plate strip (m4, OUT) down to the OUT strap; top plate up to the D sheet (m5)
        if {$k < $nc1} {
            funl_core_r [expr {$x + $a + 1.36}] [expr {$y1 - 2.75}] [expr {$x + $a + 1.84}] [expr {$y + 1}] m4
            funl_core_r [expr {$x + 3}] [expr {$y + 3}] [expr {$x + $a - 3}] [expr {$y + $a - 3}] via4
        }
    }
    # C2's bottom plates: one m3 sheet (VSS)
    funl_core_r 0 0 $xr [expr {$y1 - $PY + $uh}] m3
    # C1's bottom plates: one m3 sheet (OUT), stepped down into the gap with via3 to the OUT strap
    set xc1 [expr {($nc1 - 1) * $PX + $uw}]
    funl_core_r 0 [expr {$y1 - 2.2}] $xc1 [expr {$y1 + $uh}] m3
    funl_core_r 0.3 [expr {$y1 - 2.05}] [expr {$xc1 - 0.3}] [expr {$y1 - 0.9}] via3
    funl_core_r 0 [expr {$y1 - 2.75}] $xr [expr {$y1 - 0.75}] m4                  ;# OUT strap
    funl_core_r 0 [expr {$y0 - 2.75}] [expr {$xc1 - $uw + $a}] [expr {$y0 - 0.75}] m4   ;# D strap
    # D sheet (m5) over the C1 row: a strap of 0.03 ohm where the m4 strap alone would put ~0.15 ohm in C1's branch
    funl_core_r 0.5 [expr {$y0 - 2.55}] [expr {$xc1 - $uw + $a - 0.5}] [expr {$y0 - 0.95}] via4
    funl_core_r 0 [expr {$y1 + 1}] [expr {$xc1 - $uw + $a}] [expr {$y0 - 0.75}] m5

    # ---- CVC: ncv units at the top row's right end, bottom plates (m3) to the VSSI ring, VCAS on m5 ----
    set c $p(cv); set cw [expr {$c + 1.86}]
    set xcv [expr {$xr - $p(ncv) * ($cw + 2.0) + 2.0}]
    set vcell ""
    for {set k 0} {$k < $p(ncv)} {incr k} {
        set x [expr {$xcv + $k * ($cw + 2.0)}]
        if {$vcell eq ""} { set vcell [funl_core_dev cv0 $x $y0 sky130_fd_pr__cap_mim_m3_1 w $c l $c nx 1 ny 1]
        } else { box values $x $y0 $x $y0; getcell $vcell }
        funl_core_r [expr {$x + 3}] [expr {$y0 + 3}] [expr {$x + $c - 3}] [expr {$y0 + $c - 3}] via4
    }
    funl_core_r $xcv $y0 $xr [expr {$y0 + $c + 0.4}] m3
    funl_core_r [expr {$xcv + 2}] [expr {$y0 + 2}] [expr {$xr - 4}] [expr {$y0 + $c - 2}] m5

    # ---- transistors: block origin (bx, by) = D bus lower left ----
    set w1 [expr {($nf1 + 1) * $pp + 0.77}]      ;# M1 with its two dummies
    set pp2 $p(pp2)
    set w2 [expr {$nf2 * $pp2 + 0.29}]
    set wxx [expr {($nfx - 1) * $px + 1.08}]
    set bx [expr {$xcv - max($w1, $w2) - $wxx - 12.92}]; set by [expr {$y0 + 2.5}]
    set xm [expr {$bx + $wxx + 2.0}]             ;# M1's and M2's left edge
    set ym2 [expr {$by + 2.8}]; set ym1 [expr {$ym2 + $wf2 + 0.88 + 1.32}]
    set yx [expr {$ym1 + $wf - $wx}]             ;# MCX's top level with M1's
    funl_core_dev M2 $xm $ym2 sky130_fd_pr__nfet_01v8 w $wf2 l $p(l2) nf $nf2 guard 0 full_metal 1
    funl_core_dev M1 $xm $ym1 sky130_fd_pr__nfet_01v8 w $wf l 0.15 nf [expr {$nf1 + 2}] guard 0 full_metal 1
    funl_core_dev MCX $bx $yx sky130_fd_pr__nfet_01v8 w $wx l $p(lx) nf $nfx guard 0 topc 1 botc 1 full_metal 1

    # M2: S strips (even, N1) up to the N1 plate, D strips (odd) down to the D bus; gate bars VCAS (m1)
    set yn0 [expr {$ym2 + $wf2 + 0.44 + 0.26}]; set yn1 [expr {$ym1 + 0.44 - 0.24}]
    for {set i 0} {$i <= $nf2} {incr i} {
        set x [expr {$xm + 0.015 + $i * $pp2}]
        funl_core_r $x [expr {$ym2 + 0.44}] [expr {$x + 0.26}] [expr {$ym2 + 0.44 + $wf2}] via1
        if {$i % 2} { funl_core_r $x $by [expr {$x + 0.26}] [expr {$ym2 + 0.5}] m2
        } else { funl_core_r $x [expr {$ym2 + 1}] [expr {$x + 0.26}] $yn1 m2 }
    }
    set xg1 [expr {$xm + $w2 + 0.45}]
    funl_core_r [expr {$xm + 0.24}] [expr {$ym2 - 0.45}] $xg1 [expr {$ym2 + 0.28}] m1
    funl_core_r [expr {$xm + 0.24}] [expr {$ym2 + $wf2 + 0.6}] $xg1 [expr {$ym2 + $wf2 + 1.23}] m1
    funl_core_r $xg1 [expr {$ym2 - 0.45}] [expr {$xg1 + 4.2}] [expr {$ym2 + $wf2 + 1.23}] m1
    funl_core_stack [expr {$xg1 + 0.1}] [expr {$ym2 - 0.35}] [expr {$xg1 + 4.1}] [expr {$ym2 + $wf2 + 1.13}] 1 5
    funl_core_r [expr {$xg1 - 0.2}] [expr {$ym2 - 0.45}] [expr {$xcv + 4}] [expr {$ym2 + $wf2 + 1.23}] m5
    # N1: one m2 plate between the two devices
    funl_core_r $xm $yn0 [expr {$xm + $w2 + 0.1}] $yn1 m2

    # M1: strips 0 and nf1+2 (the dummies' outer strips) and the odd strips are S, up to the S bus; even ones N1
    set ys0 [expr {$ym1 + $wf + 0.88 + 0.74}]; set ys1 [expr {$ys0 + 3.0}]
    for {set i 0} {$i <= $nf1 + 2} {incr i} {
        set x [expr {$xm + 0.015 + $i * $pp}]
        funl_core_r $x [expr {$ym1 + 0.44}] [expr {$x + 0.26}] [expr {$ym1 + 0.44 + $wf}] via1
        if {$i % 2 || $i == 0 || $i == $nf1 + 2} { funl_core_r $x [expr {$ym1 + 0.7}] [expr {$x + 0.26}] $ys1 m2
        } else { funl_core_r $x $yn0 [expr {$x + 0.26}] [expr {$ym1 + $wf}] m2 }
    }
    # G bars: real fingers' heads (bottom: even j 2..nf1, top: odd j 1..nf1-1) tabbed to a bar each side
    set xv0 [expr {$xm - 1.25}]; set xv1 [expr {$xm - 0.45}]
    funl_core_r $xv0 [expr {$ym1 - 0.59}] [expr {$xm + $w1}] [expr {$ym1 - 0.09}] m1
    funl_core_r $xv0 [expr {$ym1 + $wf + 0.97}] [expr {$xm + $w1}] [expr {$ym1 + $wf + 1.47}] m1
    for {set j 1} {$j <= $nf1} {incr j} {
        set x [expr {$xm + 0.24 + $j * $pp}]
        if {$j % 2} { funl_core_r $x [expr {$ym1 + $wf + 0.7}] [expr {$x + 0.29}] [expr {$ym1 + $wf + 1.0}] m1
        } else { funl_core_r $x [expr {$ym1 - 0.1}] [expr {$x + 0.29}] [expr {$ym1 + 0.2}] m1 }
    }
    # dummies (j = 0, head bottom left; j = nf1+1, head top right): gate head bridged on m1 to its S strips
    funl_core_r [expr {$xm + 0.015}] [expr {$ym1 + 0.05}] [expr {$xm + $pp + 0.275}] [expr {$ym1 + 0.5}] m1
    set xd [expr {$xm + ($nf1 + 1) * $pp}]
    funl_core_r [expr {$xd + 0.015}] [expr {$ym1 + $wf + 0.3}] [expr {$xd + $pp + 0.275}] [expr {$ym1 + $wf + 0.83}] m1

    # MCX: every strip S (up to the S bus), both head rows G; G vertical V between MCX and M1, VL at MCX's left
    for {set i 0} {$i <= $nfx} {incr i} {
        set x [expr {$bx + 0.015 + $i * $px}]
        # the via bar stops at 5 um: on longer strips Magic's cut array leaves the end cuts short of enclosure
        funl_core_r $x [expr {$yx + 0.44}] [expr {$x + 0.26}] [expr {$yx + 0.44 + min($wx, 5.0)}] via1
        funl_core_r $x [expr {$yx + 0.7}] [expr {$x + 0.26}] $ys1 m2
    }
    set xl0 [expr {$bx - 2.4}]
    funl_core_r $xl0 [expr {$yx - 0.4}] $xv1 [expr {$yx + 0.28}] m1
    funl_core_r $xl0 [expr {$yx + $wx + 0.6}] $xv1 [expr {$yx + $wx + 1.1}] m1
    funl_core_r $xv0 [expr {$yx - 0.4}] $xv1 [expr {$ym1 + $wf + 1.47}] m1
    funl_core_r $xl0 [expr {$yx - 0.4}] [expr {$bx - 0.3}] [expr {$yx + $wx + 1.1}] m1
    funl_core_stack [expr {$xl0 + 0.1}] [expr {$yx - 0.3}] [expr {$bx - 0.4}] [expr {$yx + $wx + 1.0}] 1 3
    funl_core_r [expr {$xl0 - 6.0}] [expr {$yx - 0.4}] [expr {$bx - 0.3}] [expr {$yx + $wx + 1.1}] m3

    # S bus (m2) and D bus (m2, with via2/via3 to m4 and down to the D strap)
    funl_core_r $bx $ys0 [expr {$xm + $w1}] $ys1 m2
    funl_core_r $xm $by [expr {$xm + $w2}] [expr {$by + 2.0}] m2
    funl_core_stack $xm $by [expr {$xm + $w2}] [expr {$by + 2.0}] 2 4
    funl_core_r $xm [expr {$y0 - 2.75}] [expr {$xm + $w2}] [expr {$by + 2.0}] m4

    # substrate ring (VSSI) round the transistors
    set rx0 [expr {$xl0 - 1.6}]; set rx1 [expr {$xg1 + 5.8}]
    funl_core_ring $rx0 [expr {$by - 1.6}] $rx1 [expr {$ys1 + 1.6}]
    # CVC's bottom plates to the ring's right side (VSSI)
    funl_core_stack [expr {$rx1 - 1.2}] $ys0 [expr {$rx1 + 2.0}] $ys1 1 3
    funl_core_r $rx1 $ys0 [expr {$xcv + 1}] $ys1 m3

    # ports, on metal in this cell
    foreach {n x y l} [list G [expr {$xl0 - 5}] [expr {$yx + 2}] metal3 \
                          S [expr {$xm + 2}] [expr {$ys0 + 1.5}] metal2 \
                          D 10 [expr {$y1 + 1.5}] metal5 \
                          OUT [expr {$xr - 2}] [expr {$y1 - 1.75}] metal4 \
                          VCAS [expr {$xcv - 2}] [expr {$ym2 + 1}] metal5 \
                          VSSI [expr {$rx0 + 0.5}] [expr {$by}] metal1 \
                          VSS 10 10 metal3] {
        box values $x $y $x $y
        label $n c $l
    }
    select top cell
    file mkdir build/layout
    gds write build/layout/funl_core.gds
}


# ==============================================================================================================
# funl_clamp
# ==============================================================================================================
# funl_clamp: the RC-triggered supply clamp (xschem/funl_clamp.sch). Writes build/layout/funl_clamp.gds. Sizes in
# um; y up. MCL is drawn finger by finger here (the kit's generator puts the drain contacts as close to the gate
# as the source's); the inverters, RT and CT are the kit's generators.
#
# Floorplan, left to right: the VSS join (m2 + m3), MCL in its two rings, then a column of INVC, INVB, MFB and INVA
# (pfets above, nfets below) with RT above it, then CT. MCL is two rows of 64 fingers (its 4 x 32 of the
# schematic; LVS merges them): row B (y 0-20) with its drains up, row A (y 31-51) with its drains down. Buses,
# each over the whole length of MCL:
#   VDD  m2 10.4 um (y 20.3-30.7) between the rows and an m3 sheet 30 um (y 10.5-40.5) over the rows' drain halves
#   VSS  m2 10.4 and 9.4 um under and over the rows, m3 sheets 20.5 and 19.5 um over their source halves, joined
#        on the left in m2 and m3 (5 um) and on the right through CT's bottom plate (m3)
# Every drain and source has its own m2 strip over its full 20 um, into its m2 bus and through via2 into its m3
# sheet. The buses run on right into the inverters' column: VDD (m2 + m3) over the pfets, VSS under the nfets.
# Rings round MCL: a p+ ring (VSS) with a p+ bar across the middle between the rows (every n+ of MCL within
# 15 um of a tap), and outside it an n-well ring (VDD, the n-tap in a 2 um n-well) between MCL and the inverters,
# which collects what MCL's drain junctions inject into the substrate when a strike forward-biases them.
# Gates (GCL): poly bars along both ends of each row, contacted over every drain to an m1 bar; the four bars meet
# m1 risers at both ends of the rows; GCL leaves on the right in m1 (over the rings' li) to MPC and MNC.
# Channel of the inverters: N1 and N2 on m3 tracks, GCL on an m2 bar, TRG on m4 (from RT's head through CT's top
# plate to INVA's gate).

# Paint each layer named over the rectangle (x0, y0) - (x1, y1), um.
proc funl_clamp_r {x0 y0 x1 y1 args} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    foreach l $args { paint $l }
}

# A device strip or head at x centre xc taken up to m2: m1 widened to 0.26 over y0-y1, via1 over v0-v1, m2 m0-m1.
proc funl_clamp_pin {xc y0 y1 v0 v1 m0 m1} {
    funl_clamp_r [expr {$xc - 0.13}] $y0 [expr {$xc + 0.13}] $y1 m1
    funl_clamp_r [expr {$xc - 0.13}] $v0 [expr {$xc + 0.13}] $v1 via1
    funl_clamp_r [expr {$xc - 0.13}] $m0 [expr {$xc + 0.13}] $m1 m2
}

# via2 from an m2 wire at x centre xc onto an m3 track at height yc
proc funl_clamp_v2 {xc yc} {
    funl_clamp_r [expr {$xc - 0.16}] [expr {$yc - 0.25}] [expr {$xc + 0.16}] [expr {$yc + 0.25}] m2
    funl_clamp_r [expr {$xc - 0.14}] [expr {$yc - 0.14}] [expr {$xc + 0.14}] [expr {$yc + 0.14}] via2
}

# A gate riser (m1) at x0-x1 tapped at height yc and stacked up to metal hi at its left, x centre xs (0.5 um pads)
proc funl_clamp_tap {x1 xs yc hi} {
    funl_clamp_r [expr {$xs - 0.25}] [expr {$yc - 0.15}] $x1 [expr {$yc + 0.15}] m1
    funl_clamp_r [expr {$xs - 0.13}] [expr {$yc - 0.13}] [expr {$xs + 0.13}] [expr {$yc + 0.13}] via1
    funl_clamp_r [expr {$xs - 0.22}] [expr {$yc - 0.2}] [expr {$xs + 0.22}] [expr {$yc + 0.2}] m2
    funl_clamp_r [expr {$xs - 0.14}] [expr {$yc - 0.14}] [expr {$xs + 0.14}] [expr {$yc + 0.14}] via2
    funl_clamp_r [expr {$xs - 0.25}] [expr {$yc - 0.25}] [expr {$xs + 0.25}] [expr {$yc + 0.25}] m3
    if {$hi == 4} {
        funl_clamp_r [expr {$xs - 0.16}] [expr {$yc - 0.16}] [expr {$xs + 0.16}] [expr {$yc + 0.16}] via3
    }
}

# One kit device through its generator, its cell's origin at (x, y)
proc funl_clamp_dev {name x y gen args} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sky130::$gen $name {*}$args
}

# A ring of tap 0.6 um wide inside the box (x0, y0) - (x1, y1): p+ (VSS), or n+ in a 2 um n-well (VDD); li over
# the tap, one column of contacts along its middle. Its m1 is drawn where a bus meets it.
proc funl_clamp_ring {x0 y0 x1 y1 type} {
    set t [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    foreach {a b c2 d} [list $x0 $y0 $x1 [expr {$y0 + 0.6}] $x0 [expr {$y1 - 0.6}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.6}] $y1 [expr {$x1 - 0.6}] $y0 $x1 $y1] {
        funl_clamp_r $a $b $c2 $d $t li
        if {$type eq "n"} {
            funl_clamp_r [expr {$a - 0.7}] [expr {$b - 0.7}] [expr {$c2 + 0.7}] [expr {$d + 0.7}] nwell
        }
    }
    set i0 0.215; set i1 0.385
    foreach {a b c2 d} [list [expr {$x0 + $i0}] [expr {$y0 + $i0}] [expr {$x1 - $i0}] [expr {$y0 + $i1}] \
                            [expr {$x0 + $i0}] [expr {$y1 - $i1}] [expr {$x1 - $i0}] [expr {$y1 - $i0}] \
                            [expr {$x0 + $i0}] [expr {$y0 + $i0}] [expr {$x0 + $i1}] [expr {$y1 - $i0}] \
                            [expr {$x1 - $i1}] [expr {$y0 + $i0}] [expr {$x1 - $i0}] [expr {$y1 - $i0}]] {
        funl_clamp_r $a $b $c2 $d $c
    }
}

# m1 (with mcon on the tap's middle) and via1 up to m2 on a ring side along x (horiz 1) or y, from a to b;
# (x0, y0) is the side's lower left corner
proc funl_clamp_ringvia {x0 y0 a b horiz} {
    if {$horiz} {
        funl_clamp_r $a $y0 $b [expr {$y0 + 0.6}] m1
        funl_clamp_r [expr {$a + 0.1}] [expr {$y0 + 0.215}] [expr {$b - 0.1}] [expr {$y0 + 0.385}] mcon
        funl_clamp_r [expr {$a + 0.05}] [expr {$y0 + 0.05}] [expr {$b - 0.05}] [expr {$y0 + 0.55}] via1
    } else {
        funl_clamp_r $x0 $a [expr {$x0 + 0.6}] $b m1
        funl_clamp_r [expr {$x0 + 0.215}] [expr {$a + 0.1}] [expr {$x0 + 0.385}] [expr {$b - 0.1}] mcon
        funl_clamp_r [expr {$x0 + 0.05}] [expr {$a + 0.05}] [expr {$x0 + 0.55}] [expr {$b - 0.05}] via1
    }
}

# One row of MCL: nf fingers (nf even) of W 20 um at L 0.18, the diffusion's lower left at (x0, y0); sources at
# both ends. Each drain's m2 strip runs on to yd, each source's to ys. Returns the row's right end.
# Drain ballast: each drain is 3.67 um wide, its one contact column in the middle, 1.75 um from either gate
# edge; the sources' contacts sit at the rule's 0.06 um. A finger's drain current crosses 1.75 um of n+ diffusion
# 20 um wide before it reaches metal: 0.0875 squares, about 10 ohm at the kit's 120 ohm/sq (res_generic_nd),
# 0.1 V at a finger's 10 mA share of 1.33 A. The finger that conducts first (a hot spot, or the one nearest the
# bond) is held back by its own drop, and the strike spreads over all 128 fingers. 1.5 to 2 um is the usual setback
# for a sky130 ESD nfet; the drop (0.08 ohm over MCL, about 0.1 V at 1.33 A) is inside the 2.5 V aim with MCL's
# 2.2 V at ss_hot. The capacitance extraction does not see it; the larger drain area (36.7 um2 a finger's share,
# against the schematic's 5.8; about 3.4 pF more on VDD at 1.8 V) is in the extracted ad and pd.
proc funl_clamp_row {x0 y0 nf yd ys} {
    set W 20.0; set L 0.18; set sw 0.29; set b 1.75
    set dw [expr {2 * $b + 0.17}]
    set P [expr {$sw + 2 * $L + $dw}]
    set np [expr {$nf / 2}]
    set x1 [expr {$x0 + $np * $P + $sw}]
    funl_clamp_r $x0 $y0 $x1 [expr {$y0 + $W}] ndiff
    for {set k 0} {$k < $np} {incr k} {
        set xs [expr {$x0 + $k * $P}]
        foreach xg [list [expr {$xs + $sw}] [expr {$xs + $sw + $L + $dw}]] {
            funl_clamp_r $xg [expr {$y0 - 0.13}] [expr {$xg + $L}] [expr {$y0 + $W + 0.13}] poly
        }
    }
    # poly bars joining the gates at both ends, contacted over each drain (0.19 um from the diffusion) to li
    # and the m1 gate bar, which runs 1.6 um past the row to the GCL risers
    foreach {yp yc ym} [list [expr {$y0 - 0.68}] [expr {$y0 - 0.47}] [expr {$y0 - 1.2}] \
                             [expr {$y0 + $W + 0.13}] [expr {$y0 + $W + 0.3}] [expr {$y0 + $W + 0.22}]] {
        funl_clamp_r [expr {$x0 + $sw}] $yp [expr {$x1 - $sw}] [expr {$yp + 0.55}] poly
        for {set k 0} {$k < $np} {incr k} {
            set xd [expr {$x0 + $k * $P + $sw + $L}]
            funl_clamp_r [expr {$xd + 0.2}] $yc [expr {$xd + $dw - 0.2}] [expr {$yc + 0.17}] pc mcon
        }
        funl_clamp_r [expr {$x0 + $sw + $L}] [expr {$yc - 0.08}] [expr {$x1 - $sw - $L}] [expr {$yc + 0.25}] li
        funl_clamp_r [expr {$x0 - 1.6}] $ym [expr {$x1 + 1.6}] [expr {$ym + 0.98}] m1
    }
    # strips: even k the sources (m1 0.26, m2 1.0 wide), odd k the drains (m1 1.0, m2 2.4 wide)
    for {set k 0} {$k <= 2 * $np} {incr k} {
        set d [expr {$k % 2}]
        set xc [expr {$x0 + ($k / 2) * $P + ($d ? $sw + $L + $dw / 2.0 : $sw / 2.0)}]
        funl_clamp_r [expr {$xc - 0.085}] [expr {$y0 + 0.12}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.12}] ndc
        funl_clamp_r [expr {$xc - 0.085}] [expr {$y0 + 0.04}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.04}] li
        funl_clamp_r [expr {$xc - 0.085}] [expr {$y0 + 0.3}] [expr {$xc + 0.085}] [expr {$y0 + $W - 0.3}] mcon
        set h1 [expr {$d ? 0.5 : 0.13}]
        set h2 [expr {$d ? 1.2 : 0.5}]
        set ye [expr {$d ? $yd : $ys}]
        funl_clamp_r [expr {$xc - $h1}] [expr {$y0 + 0.24}] [expr {$xc + $h1}] [expr {$y0 + $W - 0.24}] m1
        funl_clamp_r [expr {$xc - $h1}] [expr {$y0 + 0.3}] [expr {$xc + $h1}] [expr {$y0 + $W - 0.3}] via1
        funl_clamp_r [expr {$xc - $h2}] [expr {min($y0 + 0.2, $ye)}] [expr {$xc + $h2}] \
            [expr {max($y0 + $W - 0.2, $ye)}] m2
        # via2 into the m3 sheet of the strip's net: the half of the finger nearer its bus
        if {($ye > $y0 + 10) == 1} {
            set v0 [expr {$y0 + 10.7}]; set v1 [expr {$y0 + $W - 0.4}]
        } else {
            set v0 [expr {$y0 + 0.4}]; set v1 [expr {$y0 + 9.3}]
        }
        funl_clamp_r [expr {$xc - $h2 + 0.1}] $v0 [expr {$xc + $h2 - 0.1}] $v1 via2
    }
    return $x1
}

proc funl_clamp_draw {} {
    # the two sizes that move shapes here (the schematic's reasons): MNC's length, and RT's segment length
    set lnc 5.0      ;# MNC 0.42/5: its ring is lnc + 1.6 um wide, its drain strip lnc + 0.86 um from its origin
    set rl 21.14     ;# RT: 20 segments of rl extract as 20 rl - 2.79 um (420.0 um)
    load funl_clamp -silent
    drc off
    # ---- MCL: rows B (drains up to the VDD bus) and A (drains down) ----
    set X1 [funl_clamp_row 0 0 64 25 -5]
    funl_clamp_row 0 31 64 26 56
    # GCL risers at both ends of the rows
    foreach x [list -1.6 [expr {$X1 + 0.8}]] { funl_clamp_r $x -1.2 [expr {$x + 0.8}] 52.2 m1 }
    # p+ ring (VSS) with its bar between the rows; its m1 under the VSS buses
    funl_clamp_ring -3.4 -3.4 [expr {$X1 + 3.4}] 54.4 p
    funl_clamp_r -3.4 25.2 [expr {$X1 + 3.4}] 25.8 psd li
    funl_clamp_r -3.185 25.415 [expr {$X1 + 3.185}] 25.585 psc
    funl_clamp_ringvia -3.4 -3.4 -3.4 [expr {$X1 + 3.4}] 1
    funl_clamp_ringvia -3.4 53.8 -3.4 [expr {$X1 + 3.4}] 1
    # n-well ring (VDD); its m1 at both sides under the VDD bus
    funl_clamp_ring -5.6 -5.6 [expr {$X1 + 5.6}] 56.6 n
    funl_clamp_ringvia -5.6 0 21.0 30.0 0
    funl_clamp_ringvia [expr {$X1 + 5.0}] 0 21.0 30.0 0

    # ---- the inverters' column: origins of INVC, INVB, MFB, INVA; RT above; CT at xct ----
    set XS [expr {$X1 + 8.5}]
    # INVB 7 um right of INVC: MPB's n-well 1.3 um clear of MPC's, and room for MNC up to L 5
    set xc [expr {$XS + 2.0}]; set xb [expr {$xc + 7.0}]; set xf [expr {$xb + 3.3}]; set xa [expr {$xf + 4.0}]
    set xe [expr {$XS + 24.5}]                ;# right end of the column's buses
    set xct [expr {$XS + 26.0}]
    # pfets: the ring's top side (m1) at y 20.7, under the VDD bus; nfets: the ring's bottom side at y -1.0
    funl_clamp_dev MPC $xc 14.04 sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 8 guard 1 viagt 100
    funl_clamp_dev MNC $xc -1.0 sky130_fd_pr__nfet_01v8 w 0.42 l $lnc nf 1 guard 1 viagb 100
    funl_clamp_dev MPB $xb 15.04 sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 guard 1 viagt 100
    funl_clamp_dev MNB $xb -1.0 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1 viagb 100
    funl_clamp_dev MFB $xf -1.0 sky130_fd_pr__nfet_01v8 w 0.42 l 1 nf 1 guard 1 viagb 100
    funl_clamp_dev MPA $xa 18.54 sky130_fd_pr__pfet_01v8 w 0.5 l 0.15 nf 1 guard 1 viagt 100
    funl_clamp_dev MNA $xa -1.0 sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 1 viagb 100
    # ring sides under the buses: via1 from the generators' m1
    foreach {x w} [list $xc 5.15 $xb 1.75 $xa 1.75] {
        funl_clamp_r [expr {$x - 0.085}] 20.54 [expr {$x + $w - 0.085}] 20.86 m1
        funl_clamp_r [expr {$x - 0.035}] 20.57 [expr {$x + $w - 0.135}] 20.83 via1
    }
    foreach {x w} [list $xc [expr {$lnc + 1.6}] $xb 1.75 $xf 2.6 $xa 1.75] {
        funl_clamp_r [expr {$x - 0.085}] -1.16 [expr {$x + $w - 0.085}] -0.84 m1
        funl_clamp_r [expr {$x - 0.035}] -1.13 [expr {$x + $w - 0.135}] -0.87 via1
    }
    # INVC: MPC's outer (even) strips up to VDD, odd strips down to the GCL bar; MNC's left strip VSS, right GCL
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$xc + 0.57 + 0.48 * $k}]
        if {$k % 2} { funl_clamp_pin $x 14.87 17.05 14.95 17.0 11.2 17.05
        } else { funl_clamp_pin $x 17.35 19.87 17.4 19.8 17.35 20.8 }
    }
    funl_clamp_pin [expr {$xc + 0.57}] -0.215 0.205 -0.155 0.105 -0.8 0.155
    funl_clamp_pin [expr {$xc + $lnc + 0.86}] -0.215 0.205 -0.155 0.105 -0.205 11.5
    # INVC's gate (N2): MPC's bottom and top contacts on m1 bars, a riser on the left down to MNC's top bar
    funl_clamp_r [expr {$xc - 1.0}] 14.435 [expr {$xc + 3.835}] 14.665 m1
    funl_clamp_r [expr {$xc - 1.0}] 20.075 [expr {$xc + 4.315}] 20.305 m1
    funl_clamp_r [expr {$xc - 1.0}] 0.365 [expr {$xc + 0.735}] 0.595 m1
    funl_clamp_r [expr {$xc - 1.0}] 0.365 [expr {$xc - 0.6}] 20.305 m1
    # GCL: m1 from MCL's right riser over the rings' li, via1 to the m2 bar under MPC
    funl_clamp_r [expr {$X1 + 0.8}] 11.25 [expr {$xc - 1.5}] 11.85 m1
    funl_clamp_r [expr {$xc - 1.95}] 11.3 [expr {$xc - 1.55}] 11.8 via1
    funl_clamp_r [expr {$xc - 2.0}] 11.2 [expr {$xc + max(4.06, $lnc + 1.06)}] 12.4 m2
    # INVB: left strips VDD and VSS, right strips N2 joined in m2; the gate riser between the two devices
    funl_clamp_pin [expr {$xb + 0.57}] 17.85 19.87 17.9 19.8 17.85 20.8
    funl_clamp_pin [expr {$xb + 1.01}] 15.87 17.55 15.95 17.5 0.85 17.55
    funl_clamp_pin [expr {$xb + 0.57}] -0.215 0.75 -0.135 0.7 -0.8 0.75
    funl_clamp_pin [expr {$xb + 1.01}] 0.85 1.785 0.9 1.7 0.85 1.785
    funl_clamp_r [expr {$xb + 0.645}] 1.945 [expr {$xb + 0.935}] 15.665 m1
    # the gate contacts left unused (MPB's top, MNB's bottom) grown to m1's least area
    funl_clamp_r [expr {$xb + 0.645}] 20.075 [expr {$xb + 0.935}] 20.4 m1
    funl_clamp_r [expr {$xb + 0.645}] -0.69 [expr {$xb + 0.935}] -0.375 m1
    # MFB: left strip VSS, right strip N1 up to the N1 track; its gate (top bar) up in m1 to the N2 track
    funl_clamp_pin [expr {$xf + 0.57}] -0.215 0.205 -0.155 0.105 -0.8 0.155
    funl_clamp_pin [expr {$xf + 1.86}] -0.215 0.205 -0.155 0.105 -0.205 6.25
    funl_clamp_r [expr {$xf + 1.0}] 0.365 [expr {$xf + 1.4}] 8.25 m1
    # INVA: left strips VDD and VSS, right strips N1 joined in m2; the gate riser between the two devices
    funl_clamp_pin [expr {$xa + 0.57}] 19.37 19.87 19.49 19.75 19.44 20.8
    funl_clamp_pin [expr {$xa + 1.01}] 19.37 19.87 19.49 19.75 1.95 19.8
    funl_clamp_pin [expr {$xa + 0.57}] -0.215 1.55 -0.135 1.5 -0.8 1.55
    funl_clamp_pin [expr {$xa + 1.01}] 1.95 3.785 2.0 3.7 1.95 3.785
    funl_clamp_r [expr {$xa + 0.645}] 3.945 [expr {$xa + 0.935}] 19.165 m1
    funl_clamp_r [expr {$xa + 0.645}] 20.075 [expr {$xa + 0.935}] 20.4 m1
    funl_clamp_r [expr {$xa + 0.645}] -0.69 [expr {$xa + 0.935}] -0.375 m1
    # channel: N1 track (m3, y 6) from INVB's gate to INVA's drain; N2 track (y 8) from INVC's gate to MFB's
    funl_clamp_r [expr {$xb - 0.65}] 5.75 [expr {$xa + 1.25}] 6.25 m3
    funl_clamp_r [expr {$xc - 1.05}] 7.75 [expr {$xf + 1.45}] 8.25 m3
    funl_clamp_tap [expr {$xb + 0.935}] [expr {$xb - 0.4}] 6.0 3
    funl_clamp_v2 [expr {$xf + 1.86}] 6.0
    funl_clamp_v2 [expr {$xa + 1.01}] 6.0
    funl_clamp_tap [expr {$xc - 0.6}] [expr {$xc - 0.8}] 8.0 3
    funl_clamp_v2 [expr {$xb + 1.01}] 8.0
    funl_clamp_tap [expr {$xf + 1.4}] [expr {$xf + 1.2}] 8.0 3
    # TRG: INVA's gate up to m4 on its left, an m4 strap right into CT's top plate
    funl_clamp_tap [expr {$xa + 0.935}] [expr {$xa - 0.4}] 10.0 4
    funl_clamp_r [expr {$xa - 0.7}] 9.6 [expr {$xct + 1.0}] 10.4 m4

    # ---- RT: res_high_po 0.69 um wide, a snake of 20 segments with both heads at its foot (VDD left, TRG right).
    # Segments of 21.14 um: Magic extracts the snake as 420.0 um (20 rl - 2.79 um: the bends count less than their
    # centre line; 20 um segments gave 397.2 um); keep rl on the 0.01 um grid.
    set xr [expr {$XS + 0.1}]; set yr 31.585
    funl_clamp_dev RT $xr $yr sky130_fd_pr__res_high_po_0p69 w 0.69 l $rl nx 20 snake 1 guard 1 viagt 100
    foreach hx [list [expr {$xr + 0.565}] [expr {$xr + 22.795}]] {
        funl_clamp_r [expr {$hx + 0.135}] 32.3 [expr {$hx + 0.555}] 34.15 mcon
        funl_clamp_r [expr {$hx - 0.02}] 32.1 [expr {$hx + 0.71}] 34.36 m1
        funl_clamp_r [expr {$hx + 0.05}] 32.2 [expr {$hx + 0.64}] 34.26 via1
    }
    funl_clamp_r [expr {$xr + 0.545}] 30.0 [expr {$xr + 1.275}] 34.36 m2
    # TRG: the head's m2 on right over RT's ring to a stack (via2, via3 apart; its m3 1.7 um from CT's capm,
    # capm.11) and an m4 strap into CT's top plate
    funl_clamp_r [expr {$xr + 22.775}] 32.1 [expr {$XS + 24.5}] 34.36 m2
    funl_clamp_r [expr {$XS + 22.9}] 32.1 [expr {$XS + 24.5}] 34.36 m3
    funl_clamp_r [expr {$XS + 23.0}] 32.3 [expr {$XS + 23.6}] 34.16 via2
    funl_clamp_r [expr {$XS + 23.8}] 32.3 [expr {$XS + 24.4}] 34.16 via3
    funl_clamp_r [expr {$XS + 22.9}] 32.1 [expr {$xct + 1.0}] 34.36 m4
    # RT's ring (VSS): its top side's m1 (centre rl + 3.81 um over its origin) under the VSS bus
    set yt [expr {$yr + $rl + 3.81}]
    funl_clamp_r [expr {$xr + 0.025}] [expr {$yt - 0.165}] [expr {$xr + 24.025}] [expr {$yt + 0.165}] m1
    funl_clamp_r [expr {$xr + 0.075}] [expr {$yt - 0.13}] [expr {$xr + 23.975}] [expr {$yt + 0.13}] via1

    # ---- CT: one 50 x 50 um cap_mim_m3_1; its bottom plate (m3) joins both VSS sheets, its top plate is TRG ----
    funl_clamp_dev CT $xct -11.0 sky130_fd_pr__cap_mim_m3_1 w 50 l 50 wmax 50 lmax 50
    funl_clamp_r $xct -11.0 [expr {$xct + 51.86}] 41.5 m3

    # ---- buses ----
    # VSS: the left join (m2 + m3), the bus under the rows (m2) and its m3 sheet over row B's source half, the bus
    # over the rows and its sheet over row A's source half, on to CT
    funl_clamp_r -12.0 -11.0 -7.0 61.0 m2 m3
    funl_clamp_r -11.8 -10.8 -7.2 60.8 via2
    funl_clamp_r -12.0 -11.0 [expr {$xct - 0.5}] -0.6 m2
    funl_clamp_r -12.0 -11.0 [expr {$X1 + 7.0}] 9.5 m3
    funl_clamp_r [expr {$X1 + 7.0}] -11.0 $xct -0.6 m3
    funl_clamp_r -7.2 -10.8 [expr {$xct - 0.7}] -0.8 via2
    funl_clamp_r -12.0 51.6 $xe 61.0 m2
    funl_clamp_r -12.0 41.5 [expr {$xct + 51.86}] 61.0 m3
    funl_clamp_r -7.2 51.8 [expr {$xe - 0.2}] 60.8 via2
    # VDD: the bus between the rows (m2) and its m3 sheet over both drain halves, on over the pfets
    funl_clamp_r -6.0 20.3 $xe 30.7 m2
    funl_clamp_r -6.0 10.5 [expr {$X1 + 7.0}] 40.5 m3
    funl_clamp_r [expr {$X1 + 7.0}] 20.3 $xe 30.7 m3
    funl_clamp_r -5.8 20.5 [expr {$xe - 0.2}] 30.5 via2

    # ---- ports, on m3, in the schematic's order ----
    set i 1
    foreach {name x y} [list VDD [expr {$X1 / 2}] 25.5 VSS -9.5 25.5] {
        funl_clamp_r [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        label $name c m3
        port make $i
        incr i
    }
    select top cell
    file mkdir build/layout
    gds write build/layout/funl_clamp.gds
}


foreach leaf {funl_esd funl_bank funl_core funl_clamp} { ${leaf}_draw }
# mk/layout.mk reads this line: Magic exits 0 on a script error, so a run without it has failed
puts "funl_core.tcl: all four leaves written"
quit -noprompt
