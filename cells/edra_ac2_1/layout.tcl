# Nfet row: A, the long keeper and the inverter. Pfet row: A, B, the keeper and the inverter.
# Diffusion nodes from the left, nfet: VGND, stage, VGND, Y; pfet: VPWR, mid, stage, VPWR, Y.
# The keepers are longer than the 0.15 um of the column grid, so the devices sit where
# edra::ac2::row puts them rather than on gate columns.

namespace eval edra::ac2 {
    # gencell puts each diffusion contact 0.145 um from the gate edge and from the diffusion end
    variable reach 0.145
    # half of difftap.3, so that the diffusion of abutting cells keeps 0.27 um apart
    variable keepout 0.135
}

# Gate centres and contact centres of a row of devices that share diffusion, the first
# diffusion end at the keep-out from the left edge. Returns {gates contacts}.
proc edra::ac2::row {lengths} {
    variable reach
    variable keepout
    set contact [expr {$keepout + $reach}]
    set contacts [list [edra::round3 $contact]]
    set gates {}
    foreach length $lengths {
        set left [expr {$contact + $reach}]
        lappend gates [edra::round3 [expr {$left + $length / 2.0}]]
        set contact [expr {$left + $length + $reach}]
        lappend contacts [edra::round3 $contact]
    }
    list $gates $contacts
}

# rows, with the sizes of benches/ac2_sizing.sp
set wn 0.42
set wp 1.00
set lmin [edra::geom::number $edra::frame device length]
set lkeepn 1.15
set lkeepp 0.51
set linv 0.35
lassign [edra::ac2::row [list $lmin $lkeepn $lmin]] ngates ncontacts
lassign [edra::ac2::row [list $lmin $lmin $lkeepp $linv]] pgates pcontacts
lassign $ngates xna xnk xni
lassign $pgates xpa xpb xpk xpi
lassign $ncontacts xvgnd1 xnstage xvgnd2 xny
lassign $pcontacts xvpwr1 xmid xpstage xvpwr2 xpy

edra::device_at NA nfet $xna $wn $lmin
edra::device_at NK nfet $xnk $wn $lkeepn
edra::device_at NI nfet $xni $wn $lmin
edra::device_at PA pfet $xpa $wp $lmin
edra::device_at PB pfet $xpb $wp $lmin
edra::device_at PK pfet $xpk $wp $lkeepp
edra::device_at PI pfet $xpi $wp $linv

set right [expr {[edra::geom::width $edra::frame [dict get $cell sites]] - $edra::ac2::keepout}]
foreach device {NI PI} {
    if {[lindex [edra::device_box $device] 2] > $right + 1e-6} {
        error "device $device reaches past the diffusion keep-out at x = $right"
    }
}
if {$xna != $xpa || $xny != $xpy} {
    error "the A gates or the Y contacts of the two rows are not aligned"
}

# rails
edra::to_rail $xvgnd1 VGND
edra::to_rail $xvgnd2 VGND
edra::to_rail $xvpwr1 VPWR
edra::to_rail $xvpwr2 VPWR

# Band between the rows: pin contacts at 1.48 as in edra_inv_1, the keeper's Y contact
# below the stage contact of the inverter.
set nbottom [edra::geom::number $edra::frame device nfet bottom]
set ptop [edra::geom::number $edra::frame device pfet top]
set ntop [edra::round3 [expr {$nbottom + $wn}]]
set pbottom [edra::round3 [expr {$ptop - $wp}]]
set pin_y 1.48
set low 1.13
set high 1.62

# A on one poly line through both rows
edra::rect poly [edra::round3 [expr {$xna - $lmin / 2.0}]] $nbottom [edra::round3 [expr {$xna + $lmin / 2.0}]] $ptop
edra::poly_contact $xna $pin_y

# B from its pfet down to a contact stepped right, clear of A's contact by poly spacing
set xb [edra::round3 [expr {$xpb + 0.06}]]
edra::rect poly [edra::round3 [expr {$xpb - $lmin / 2.0}]] $pin_y [edra::round3 [expr {$xpb + $lmin / 2.0}]] $pbottom
edra::poly_contact $xb $pin_y

# keeper gates joined through the band, 0.23 um clear of B's contact
set keeper_right [edra::round3 [expr {$xpk + $lkeepp / 2.0}]]
set keeper_left [edra::round3 [expr {$xb + 0.135 + 0.23}]]
edra::rect poly $keeper_left $ntop $keeper_right $pbottom
set xky [edra::round3 [expr {($keeper_left + $keeper_right) / 2.0}]]
edra::poly_contact $xky $low

# Inverter gates joined on the nfet's length. The stage contact sits left of the gate, and
# the poly above it is filled out to the pfet's longer gate to leave no notch.
edra::rect poly [edra::round3 [expr {$xni - $lmin / 2.0}]] $ntop [edra::round3 [expr {$xni + $lmin / 2.0}]] $pbottom
set xis [edra::round3 [expr {$xni - 0.10}]]
edra::poly_contact $xis $high
edra::rect poly [edra::round3 [expr {$xpi - $linv / 2.0}]] $high [edra::round3 [expr {$xpi + $linv / 2.0}]] $pbottom

# Y: output strip right of the stage contact, and back to the keeper gates on li1
set xy [edra::round3 [expr {$xny + 0.045}]]
edra::li_v $xy 0.40 2.95
edra::li_h $low $xky $xy

# stage node: its nfet and pfet contacts join a met1 column over the second VPWR contact,
# which drops to the inverter's contact on li1
set xs $xvpwr2
set xs_right [edra::round3 [expr {$xs + 0.085}]]
edra::mcon $xnstage [edra::track_y 1]
edra::m1_h [edra::track_y 1] $xnstage $xs_right
edra::mcon $xpstage [edra::track_y 6]
edra::m1_h [edra::track_y 6] $xpstage $xs_right
edra::m1_v $xs [edra::round3 [expr {[edra::track_y 1] - 0.085}]] \
    [edra::round3 [expr {[edra::track_y 6] + 0.085}]]
edra::mcon $xs $high y
edra::li_h $high [edra::round3 [expr {$xs - 0.085}]] $xis

edra::pin A input 0.155 1.21 [edra::round3 [expr {$xna + 0.085}]] 1.75
edra::pin B input [edra::round3 [expr {$xb - 0.085}]] 1.21 [edra::round3 [expr {$xb + 0.085}]] 1.75
edra::pin Y output [edra::round3 [expr {$xy - 0.085}]] 0.40 [edra::round3 [expr {$xy + 0.085}]] 2.95
