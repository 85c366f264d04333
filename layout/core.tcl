# Comparator and TDC layouts

# comparator

# device sizes: type, total W (um), L (um), fingers, drain, gate, source
array set dev {
  XM1  {n 15 1 3 FN INP TS}
  XM2  {n 15 1 3 FN INP TS}
  XM3  {n 15 1 3 FP INN TS}
  XM4  {n 15 1 3 FP INN TS}
  XM5  {n 5 1 1 VSS VSS VSS}
  XM6  {n 5 1 1 VSS VSS VSS}
  XM7  {n 2 0.13 1 TS CK TC}
  XM8  {n 1 0.13 1 TC CKB VSS}
  XM9  {p 1 0.13 1 FN CK VDD}
  XM10 {p 1 0.13 1 FP CK VDD}
  XM11 {n 0.3 0.13 1 TB0 TRIM0 VSS}
  XM12 {p 0.6 0.13 1 TB0 TRIM0 VDD}
  XM13 {n 0.54 2 1 XP0 TRP TS}
  XM14 {n 0.54 2 1 XN0 TRN TS}
  XM15 {p 0.3 0.13 1 XP0 TB0 FN}
  XM16 {p 0.3 0.13 1 XP0 TRIM0 FP}
  XM17 {p 0.3 0.13 1 XN0 TRIM0 FN}
  XM18 {p 0.3 0.13 1 XN0 TB0 FP}
  XM19 {n 0.3 0.13 1 TB1 TRIM1 VSS}
  XM20 {p 0.6 0.13 1 TB1 TRIM1 VDD}
  XM21 {n 1.08 2 2 XP1 TRP TS}
  XM22 {n 1.08 2 2 XN1 TRN TS}
  XM23 {p 0.3 0.13 1 XP1 TB1 FN}
  XM24 {p 0.3 0.13 1 XP1 TRIM1 FP}
  XM25 {p 0.3 0.13 1 XN1 TRIM1 FN}
  XM26 {p 0.3 0.13 1 XN1 TB1 FP}
  XM27 {n 0.3 0.13 1 TB2 TRIM2 VSS}
  XM28 {p 0.6 0.13 1 TB2 TRIM2 VDD}
  XM29 {n 2.16 2 4 XP2 TRP TS}
  XM30 {n 2.16 2 4 XN2 TRN TS}
  XM31 {p 0.3 0.13 1 XP2 TB2 FN}
  XM32 {p 0.3 0.13 1 XP2 TRIM2 FP}
  XM33 {p 0.3 0.13 1 XN2 TRIM2 FN}
  XM34 {p 0.3 0.13 1 XN2 TB2 FP}
  XM35 {n 0.3 0.13 1 TB3 TRIM3 VSS}
  XM36 {p 0.6 0.13 1 TB3 TRIM3 VDD}
  XM37 {n 4.32 2 8 XP3 TRP TS}
  XM38 {n 4.32 2 8 XN3 TRN TS}
  XM39 {p 0.6 0.13 2 XP3 TB3 FN}
  XM40 {p 0.6 0.13 2 XP3 TRIM3 FP}
  XM41 {p 0.6 0.13 2 XN3 TRIM3 FN}
  XM42 {p 0.6 0.13 2 XN3 TB3 FP}
  XM43 {n 0.3 0.13 1 TB4 TRIM4 VSS}
  XM44 {p 0.6 0.13 1 TB4 TRIM4 VDD}
  XM45 {n 4.32 2 8 XP4_0 TRP TS}
  XM46 {n 4.32 2 8 XN4_0 TRN TS}
  XM47 {p 0.6 0.13 2 XP4_0 TB4 FN}
  XM48 {p 0.6 0.13 2 XP4_0 TRIM4 FP}
  XM49 {p 0.6 0.13 2 XN4_0 TRIM4 FN}
  XM50 {p 0.6 0.13 2 XN4_0 TB4 FP}
  XM112 {n 4.32 2 8 XP4_1 TRP TS}
  XM113 {n 4.32 2 8 XN4_1 TRN TS}
  XM114 {p 0.6 0.13 2 XP4_1 TB4 FN}
  XM115 {p 0.6 0.13 2 XP4_1 TRIM4 FP}
  XM116 {p 0.6 0.13 2 XN4_1 TRIM4 FN}
  XM117 {p 0.6 0.13 2 XN4_1 TB4 FP}
  XM51 {n 0.3 0.13 1 TB5 TRIM5 VSS}
  XM52 {p 0.6 0.13 1 TB5 TRIM5 VDD}
  XM53 {n 4.32 2 8 XP5_0 TRP TS}
  XM54 {n 4.32 2 8 XN5_0 TRN TS}
  XM55 {p 0.6 0.13 2 XP5_0 TRIM5 FN}
  XM56 {p 0.6 0.13 2 XP5_0 TB5 FP}
  XM57 {p 0.6 0.13 2 XN5_0 TB5 FN}
  XM58 {p 0.6 0.13 2 XN5_0 TRIM5 FP}
  XM94 {n 4.32 2 8 XP5_1 TRP TS}
  XM95 {n 4.32 2 8 XP5_2 TRP TS}
  XM96 {n 4.32 2 8 XP5_3 TRP TS}
  XM97 {n 4.32 2 8 XN5_1 TRN TS}
  XM98 {n 4.32 2 8 XN5_2 TRN TS}
  XM99 {n 4.32 2 8 XN5_3 TRN TS}
  XM100 {p 0.6 0.13 2 XP5_1 TRIM5 FN}
  XM101 {p 0.6 0.13 2 XP5_1 TB5 FP}
  XM102 {p 0.6 0.13 2 XN5_1 TB5 FN}
  XM103 {p 0.6 0.13 2 XN5_1 TRIM5 FP}
  XM104 {p 0.6 0.13 2 XP5_2 TRIM5 FN}
  XM105 {p 0.6 0.13 2 XP5_2 TB5 FP}
  XM106 {p 0.6 0.13 2 XN5_2 TB5 FN}
  XM107 {p 0.6 0.13 2 XN5_2 TRIM5 FP}
  XM108 {p 0.6 0.13 2 XP5_3 TRIM5 FN}
  XM109 {p 0.6 0.13 2 XP5_3 TB5 FP}
  XM110 {p 0.6 0.13 2 XN5_3 TB5 FN}
  XM111 {p 0.6 0.13 2 XN5_3 TRIM5 FP}
  XM59 {n 0.54 2 1 FP TRP TS}
  XM60 {n 0.54 2 1 FN TRN TS}
  XM61 {n 0.5 0.13 1 CKB CK VSS}
  XM62 {p 1 0.13 1 CKB CK VDD}
  XM63 {p 4 0.13 1 LT CKB VDD}
  XM64 {p 3 2 1 OUTP OUTN LT}
  XM65 {p 3 2 1 OUTN OUTP LT}
  XM66 {n 4 2 1 OUTP OUTN VSS}
  XM67 {n 4 2 1 OUTN OUTP VSS}
  XM68 {n 1.5 2.25 1 OUTP FN VSS}
  XM69 {n 1.5 2.25 1 OUTN FP VSS}
  XM70 {n 0.3 0.13 1 OPB OUTP VSS}
  XM71 {p 0.6 0.13 1 OPB OUTP VDD}
  XM72 {n 0.3 0.13 1 ONB OUTN VSS}
  XM73 {p 0.6 0.13 1 ONB OUTN VDD}
  XM74 {n 0.6 0.13 1 DECI OPB DECI_nm}
  XM75 {n 0.6 0.13 1 DECI_nm DECB VSS}
  XM76 {p 0.6 0.13 1 DECI OPB VDD}
  XM77 {p 0.6 0.13 1 DECI DECB VDD}
  XM78 {n 0.6 0.13 1 DECB ONB DECB_nm}
  XM79 {n 0.6 0.13 1 DECB_nm DECI VSS}
  XM80 {p 0.6 0.13 1 DECB ONB VDD}
  XM81 {p 0.6 0.13 1 DECB DECI VDD}
  XM82 {n 0.5 0.13 1 DEC DECB VSS}
  XM83 {p 1 0.13 1 DEC DECB VDD}
  XM84 {n 0.6 0.13 1 DONEI OPB DONEI_nm}
  XM85 {n 0.6 0.13 1 DONEI_nm ONB VSS}
  XM86 {p 0.6 0.13 1 DONEI OPB VDD}
  XM87 {p 0.6 0.13 1 DONEI ONB VDD}
  XM88 {n 0.5 0.13 1 DONEB DONEI VSS}
  XM89 {p 1 0.13 1 DONEB DONEI VDD}
  XM90 {n 0.5 0.13 1 DONE DONEB VSS}
  XM91 {p 1 0.13 1 DONE DONEB VDD}
  XM92 {n 20.1 0.13 3 CK INP CK}
  XM93 {n 20.1 0.13 3 CK INN CK}
}

# MIM capacitors: W, L (um), top plate, bottom plate
array set mim {
  XC1 {26 26 TC VSS}
}

# rows from top to bottom, each listed left to right, a number being a gap in um; a flipped
# row has its gates below
# The precharge pair, the second stage's input pair and the fixed trim pair sit between the
# input pair and the trim rows, close to the FN and FP spines. The gaps
# beside XM66 and XM67 make both halves of the latch equally wide, which keeps the logic pins of
# the two top rows clear of each other. The kick-cancel channels XM92 and XM93 end the input
# pair's row outside its dummies, next to the CK spines.
set rows {
  {XM20 XM28 XM36 XM44 XM52 XM77 XM62 XM76 XM71 XM63.0 XM65 XM64 XM63.1 XM73 XM80 XM81 XM86 XM83 XM89 XM87 XM91 XM12}
  {XM11 XM90 XM88 XM85 XM84 XM79 XM82 XM78 XM72 0.81 XM66 XM67 0.81 XM70 XM74 XM75 XM61 XM51 XM43 XM35 XM27 XM19}
  {XM92 XM5 XM1 XM3 XM4 XM2 XM6 XM93}
  {XM9 XM10}
  {XM68 XM69}
  {flip XM60 XM7 XM8 XM59}
}

# devices drawn as equal parallel parts, so that the latch stays mirrored
set split {XM63 2}

# trim rows in facing pairs from the top, each unit chunk with its two switches on the axis
# side; bit 5's second pair of rows and bit 4's second row swap the halves, so that both
# halves of each bit share a centroid
# Every chunk's drain net stays in one channel. Its mirror image across the axis is the other
# half's chunk, which every code steers to the other side, so the load on FN and FP does not
# change with the code. Long drain nets to a common switch row moved up to 7 fF between FN
# and FP at one code step.
# The PMOS switches of each group share one well island in the NMOS row, with its tap in the
# gap of the substrate strip; the 0.6 um spacers keep the well clear of the units.
set trim_rows {
  {XM53 0.6 XM56 XM55 XM58 XM57 0.6 XM54}
  {XM94 0.6 XM101 XM100 XM103 XM102 0.6 XM97}
  {XM98 0.6 XM107 XM106 XM105 XM104 0.6 XM95}
  {XM99 0.6 XM111 XM110 XM109 XM108 0.6 XM96}
  {XM45 0.6 XM48 XM47 XM50 XM49 0.6 XM46}
  {XM113 0.6 XM117 XM116 XM115 XM114 0.6 XM112}
  {XM37 0.6 XM40 XM39 XM42 XM41 0.6 XM38}
  {XM29 0.6 XM32 XM31 0.6 XM13 0.6 XM16 XM15 XM18 XM17 0.6 XM14 0.6 XM34 XM33 0.6 XM30}
  {XM21 0.6 XM24 XM23 XM26 XM25 0.6 XM22}
}

# metal4 spines: groups in this order get slots 1, 2, ... away from the axis,
# the first net of a group on the left, the second on the right, a lone net on both;
# empty slots keep the first-stage spines apart
set axis_spine TS
set spine_slots {
  {} {} {} {} {} {FN FP} {} {} {} {} {OUTP OUTN} {TRP TRN} {} {} {} {} {} {}
  {OPB ONB} {TC CKB} {VSS} {VDD} {TB5 TRIM5} {TB4 TRIM4} {TB3 TRIM3} {TB2 TRIM2}
  {TB1 TRIM1} {TB0 TRIM0} {DECI DECB} {DEC DONE} {DONEI DONEB}
}

# CK keeps one empty slot beyond the others
set kick_spines {{CK}}
set kick_slot 33

set paired {FN FP OUTP OUTN TRP TRN OPB ONB INP INN
  XP0 XN0 XP1 XN1 XP2 XN2 XP3 XN3 XP4_0 XN4_0 XP4_1 XN4_1
  XP5_0 XN5_0 XP5_1 XN5_1 XP5_2 XN5_2 XP5_3 XN5_3}
set ports {INP INN CK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRP TRN DEC DONE VDD VSS}

# nets that keep one track between two facing trim rows drawn unalike
set shared_nets {TS VSS VDD}

# the first-stage nets and the latch outputs get a free track on each side, and FN and FP a
# track next to each row
set quiet_nets {FN FP TS OUTP OUTN}
set near_nets {FN FP}

# nets whose contacts in a row join on one metal1 bar, where they do not interleave
set bar_nets {FN FP}

# wiring pitches (um)
set track_pitch 0.45
set track_space 0.4
set spine_pitch 0.45
set group_gap 0.9
set device_gap 0.5
set row_gap 1.0
set contact_gap 0.45
set strap_depth 0.55

proc snap {v} { return [expr {round($v / 0.005) * 0.005}] }

# nothing is drawn while a row's pins are only being found
set dry 0

proc rect {layer x1 y1 x2 y2} {
  if {$::dry} { return }
  box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
    [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
  paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc partner {net} { return [lindex $::paired [expr {[lsearch $::paired $net] ^ 1}]] }

# generator geometry without a guard ring: diffusion half width and finger width
proc dev_size {name} {
  lassign $::dev($name) type w l nf
  return [list [expr {$nf * [contact_pitch $name] / 2 + 0.15}] [expr {double($w) / $nf}]]
}

# A finger narrower than a contact's diffusion (0.3 um) is drawn as a dogbone: the generator
# moves the diffusion contacts 0.03 um further from the gate and, on a short gate, the poly
# contact out by the overhang, so both are allowed for here.
proc dogbone {name} {
  lassign $::dev($name) type w l nf
  set wf [expr {double($w) / $nf}]
  return [expr {$wf < 0.2995 && $l < 0.2995 ? (0.3 - $wf) / 2 : 0}]
}

proc contact_pitch {name} {
  lassign $::dev($name) type w l nf
  return [expr {$l + ($w / double($nf) < 0.2995 ? 0.44 : 0.38)}]
}

# short-channel devices of three or more fingers are strapped
proc strapped {name} { return [expr {[lindex $::dev($name) 3] >= 3 && [lindex $::dev($name) 2] < 1}] }

proc nearest_axis {positions} {
  return [lindex [lsort -real -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} $positions] 0]
}

# devices of a row, without its spacers
proc devices {row} { return [lmap name $row { if {[string is double $name]} continue; set name }] }

# a strapped row keeps its first track clear of the metal2 bars on its via line
proc row_strapped {row} {
  foreach name [devices $row] {
    if {[strapped $name]} { return 1 }
  }
  return 0
}

proc row_size {row} {
  set width [expr {-$::device_gap}]
  set height 0
  foreach name $row {
    if {[string is double $name]} {
      set width [expr {$width + $name}]
      continue
    }
    lassign [dev_size $name] half wf
    set width [expr {$width + 2 * $half + $::device_gap}]
    set height [expr {max($height, $wf + 1.27 + [dogbone $name])}]
  }
  return [list $width $height]
}

# source and drain nets of a device's strips with their positions; right of the axis an odd
# finger count swaps them, so that the two halves of a row mirror each other
proc device_strips {name x} {
  lassign $::dev($name) type w l nf drain gate source
  lassign [dev_size $name] half wf
  set cx [expr {$x + $half}]
  set mirror [expr {$cx > 0 && $nf % 2}]
  set strips {}
  for {set i 0} {$i <= $nf} {incr i} {
    lappend strips [expr {($i + $mirror) % 2 ? $source : $drain}] [expr {$cx + ($i - $nf / 2.0) * [contact_pitch $name]}]
  }
  return $strips
}

# bar nets of a row, the one with most strips first; a net whose strips overlap those of a
# chosen bar keeps its own drops
proc row_bars {row} {
  set x [expr {-[lindex [row_size $row] 0] / 2}]
  foreach name $row {
    if {[string is double $name]} {
      set x [expr {$x + $name}]
      continue
    }
    foreach {net sx} [device_strips $name $x] { lappend at($net) $sx }
    set x [expr {$x + 2 * [lindex [dev_size $name] 0] + $::device_gap}]
  }
  set candidates {}
  foreach net $::bar_nets {
    if {[info exists at($net)] && [llength $at($net)] > 1} {
      lappend candidates [list $net [llength $at($net)]]
    }
  }
  set bars {}
  set spans {}
  foreach item [lsort -integer -decreasing -index 1 $candidates] {
    set net [lindex $item 0]
    set low [tcl::mathfunc::min {*}$at($net)]
    set high [tcl::mathfunc::max {*}$at($net)]
    set free 1
    foreach {other_low other_high} $spans {
      if {$low < $other_high + 0.4 && $high > $other_low - 0.4} { set free 0 }
    }
    if {$free} {
      lappend bars $net
      lappend spans $low $high
    }
  }

  # a pair gets bars on both nets or on neither
  set names [lmap item $candidates {lindex $item 0}]
  return [lmap net $bars {
    if {$net in $::paired && [partner $net] in $names && [partner $net] ni $bars} { continue }
    set net
  }]
}

# metal1 bar through the given strips with one via up at the strip nearest the axis;
# returns that pin
proc draw_bar {xs bar flip} {
  set xs [lsort -real $xs]
  rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$bar - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$bar + 0.13}]
  set px [nearest_axis $xs]
  rect metal1 [expr {$px - 0.15}] [expr {$bar - 0.15}] [expr {$px + 0.15}] [expr {$bar + 0.15}]
  via via1 $px $bar

  # stretch the via's metal2 into the channel for its minimum area, clear of the via line
  set end [expr {$bar - $flip * 0.56}]
  rect metal2 [expr {$px - 0.1}] [expr {$bar + $flip * 0.19}] [expr {$px + 0.1}] $end
  return [list $px $end]
}

# draw one device; base is the line of its source and drain vias, flip 1 puts the gate
# above the diffusion and -1 below it, with its via one finger to the left
# Sources and drains get their vias off the diffusion and the gate its via off the contact,
# so that no two Via1 come closer than the kit allows on small devices.
proc place_device {name x base flip bars} {
  lassign $::dev($name) type w l nf drain gate source
  lassign [dev_size $name] half wf
  set pitch [contact_pitch $name]
  set overhang [dogbone $name]
  set cx [expr {$x + $half}]

  set cy [expr {$base + $flip * (0.545 + $wf / 2)}]
  if {$type eq "n"} {
    set lx [expr {$cx - $half}]
    set ly [expr {$cy - $wf / 2 - 0.275}]
  } else {
    set lx [expr {$cx - $half - 0.31}]
    set ly [expr {$cy - $wf / 2 - 0.405}]
  }

  # a dogbone's outline is taller on its gate side, which the flip turns towards the row
  if {$flip < 0} { set ly [expr {$ly - $overhang}] }
  if {!$::dry} {
    box [snap $lx]um [snap $ly]um [snap $lx]um [snap $ly]um
    set instance [string map {. _} $name]
    magic::gencell sg13g2::sg13_lv_${type}mos $instance w $wf l $l nf $nf \
      guard 0 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0

    # an NMOS outline is symmetric about the device centre, so it flips in place; a PMOS
    # outline is not, so it is moved after the flip to mirror an unflipped one about the base
    if {$flip < 0} {
      select cell $instance
      upsidedown
      if {$type ne "n"} {
        set shift [snap [expr {$base - 0.14 - [lindex [box values] 3]}]]
        if {$shift > 0} { move n ${shift}um } elseif {$shift < 0} { move s [expr {-$shift}]um }
      }
    }
  }

  # reach bar nets to the row's bar; the rest get a via each, joined on a metal2 bar in a
  # strapped device, where the drain takes a metal1 bar of its own if neither net has a row bar
  # Single drops keep FN and FP off the long parallel metal2 runs of the finger pitch.
  set bar [expr {$base - $flip * $::strap_depth}]
  set strapped [strapped $name]
  set own_bar [expr {$strapped && $drain ni $bars && $source ni $bars}]
  set pins {}
  set own {}
  array set vias {}
  foreach {net sx} [device_strips $name $x] {
    if {$net in $bars || ($own_bar && $net eq $drain)} {
      rect metal1 [expr {$sx - 0.13}] [expr {$bar - $flip * 0.13}] [expr {$sx + 0.13}] [expr {$base + $flip * 0.6}]
      if {$net in $bars} { lappend ::bar_x($net) $sx } else { lappend own $sx }
      continue
    }
    rect metal1 [expr {$sx - 0.13}] [expr {$base - $flip * 0.15}] [expr {$sx + 0.13}] [expr {$base + $flip * 0.6}]
    via via1 $sx $base
    if {$strapped} {
      lappend vias($net) $sx
    } else {
      lappend pins sd $net $sx [expr {$base + $flip * 0.15}]
    }
  }
  foreach net [array names vias] {
    set xs $vias($net)
    rect metal2 [expr {[lindex $xs 0] - 0.1}] [expr {$base - 0.15}] [expr {[lindex $xs end] + 0.1}] [expr {$base + 0.15}]
    lappend pins sd $net [nearest_axis $xs] [expr {$base + $flip * 0.15}]
  }
  if {$own_bar} {
    lappend pins sd $drain {*}[draw_bar $own $bar $flip]
  }

  set gate_finger [expr {$flip > 0 ? $nf / 2 : ($nf - 1) / 2}]

  # mirror the gate via right of the axis
  if {$cx > 0} { set gate_finger [expr {$nf - 1 - $gate_finger}] }
  set gx [expr {$cx + ($gate_finger - ($nf - 1) / 2.0) * $pitch}]
  set contact [expr {$cy + $flip * ($wf / 2 + 0.125 + $overhang)}]
  set gy [expr {$contact + $flip * 0.45}]
  rect metal1 [expr {$gx - 0.13}] [expr {$contact - $flip * 0.05}] [expr {$gx + 0.13}] [expr {$gy + $flip * 0.15}]
  via via1 $gx $gy
  lappend pins gate $gate $gx [expr {$gy - $flip * 0.15}]
  return $pins
}

# nets a row reaches on its gate side (with the body) and on its source and drain side,
# once for every pin
proc row_nets {row} {
  set gate_nets {}
  set sd_nets {}
  foreach name [devices $row] {
    lassign $::dev($name) type w l nf drain gate source
    lappend gate_nets $gate
    for {set i 0} {$i <= $nf} {incr i} { lappend sd_nets [expr {$i % 2 ? $source : $drain}] }
  }
  foreach item [row_taps $row] { lappend gate_nets [lindex $item 1] }
  return [list $gate_nets $sd_nets]
}

# nets of one side, the first-stage ones first and then by falling pin count
proc by_weight {pins} {
  set nets {}
  foreach net [lsort -unique $pins] {
    set count [llength [lsearch -all -exact $pins $net]]
    set first [expr {$net in $::quiet_nets}]
    lappend nets [list $net $first $count]
  }
  set nets [lsort -integer -decreasing -index 2 $nets]
  set nets [lsort -integer -decreasing -index 1 $nets]
  return [lmap item $nets {lindex $item 0}]
}

proc row_pattern {row} {
  set pattern {}
  foreach name $row { lappend pattern [expr {[string is double $name] ? $name : $::dev($name)}] }
  return $pattern
}

# one group of tracks in order from the row it serves: a pair side by side, and each net of a
# quiet pair with a free track on either side
# Of a pair, the net that has so far lain farther from its row more often goes nearer, so that
# both nets of a pair end up with about the same metal2 and spine.
proc order_group {nets counts} {
  set order {}
  foreach net $nets {
    if {$net in $order} { continue }
    set members [list $net]
    if {$net in $::paired && [partner $net] in $nets} {
      set other [partner $net]
      foreach n [list $net $other] {
        if {![info exists ::longer($n)]} { set ::longer($n) 0 }
      }
      if {$::longer($other) > $::longer($net)} {
        set members [list $other $net]
      } else {
        lappend members $other
      }
      set far [lindex $members 1]
      incr ::longer($far)
    }
    set quiet [expr {[lsearch -exact $::quiet_nets $net] >= 0}]
    if {$quiet && [llength $order] && [lindex $order end] ne ""} { lappend order "" }
    if {$quiet} {
      foreach member $members { lappend order $member "" }
    } else {
      lappend order {*}$members
    }
  }
  while {[llength $order] && [lindex $order end] eq ""} { set order [lrange $order 0 end-1] }
  return $order
}

# tracks of a channel from its first track down: nets reached from above, shared ones, from
# below; the busiest nets of each side lie nearest their row, and the first-stage nets are
# never shared, so that their drops stay short
proc channel_tracks {above below first share_all spans} {
  set counts [dict create]
  foreach net [concat $above $below] { dict incr counts $net }
  set above [by_weight $above]
  set below [by_weight $below]
  set upper {}
  set middle {}
  set lower {}
  foreach net $above {
    if {$net in $below && $net ni $::near_nets && ($share_all || $net in $::shared_nets)} {
      lappend middle $net
    } else {
      lappend upper $net
    }
  }
  foreach net $below {
    if {$net ni $middle} { lappend lower $net }
  }
  set tracks {}
  set y $first
  foreach group {upper middle lower} {
    set packed [pack_tracks [order_group [set $group] $counts] $spans]
    if {$group eq "lower"} { set packed [lreverse $packed] }
    if {![llength $packed]} { continue }
    foreach track $packed {
      foreach net [lindex $track 1] { lappend tracks $net [string index $group 0] $y }
      set y [expr {$y - $::track_pitch}]
    }
    set y [expr {$y + $::track_pitch - $::group_gap}]
  }
  return [list $tracks [expr {$y + $::group_gap}]]
}

# share tracks between nets that do not overlap, in order from the row; a quiet net and the
# free tracks beside it keep theirs alone
proc pack_tracks {order spans} {
  set packed {}
  foreach net $order {
    if {$net eq "" || $net in $::quiet_nets || ![dict exists $spans $net]} {
      lappend packed [list 1 [expr {$net eq "" ? {} : [list $net]}] {}]
      continue
    }
    lassign [dict get $spans $net] low high
    set placed 0
    for {set i 0} {$i < [llength $packed]} {incr i} {
      lassign [lindex $packed $i] alone nets used
      if {$alone} { continue }
      set free 1
      foreach {other_low other_high} $used {
        if {$low < $other_high + $::track_space && $high > $other_low - $::track_space} { set free 0 }
      }
      if {$free} {
        lset packed $i [list 0 [concat $nets [list $net]] [concat $used [list $low $high]]]
        set placed 1
        break
      }
    }
    if {!$placed} { lappend packed [list 0 [list $net] [list $low $high]] }
  }
  return $packed
}

# device outlines of a row about the axis: name, type, left and right diffusion edge
proc row_outlines {row} {
  set x [expr {-[lindex [row_size $row] 0] / 2}]
  set outlines {}
  foreach name $row {
    if {[string is double $name]} {
      set x [expr {$x + $name}]
      continue
    }
    set right [expr {$x + 2 * [lindex [dev_size $name] 0]}]
    lappend outlines [list $name [lindex $::dev($name) 0] $x $right]
    set x [expr {$right + $::device_gap}]
  }
  return $outlines
}

# well islands of an NMOS row: the x extent of each run of PMOS, with the gap in its middle
proc row_islands {row} {
  set islands {}
  set run {}
  foreach outline [concat [row_outlines $row] {{end n 0 0}}] {
    if {[lindex $outline 1] eq "p"} {
      lappend run $outline
      continue
    }
    if {[llength $run]} {
      set middle [expr {[llength $run] / 2}]
      if {[llength $run] < 2} { error "a well island needs two devices for its tap via" }
      set gap [expr {([lindex $run [expr {$middle - 1}] 3] + [lindex $run $middle 2]) / 2}]
      lappend islands [list [expr {[lindex $run 0 2] - 0.31}] [expr {[lindex $run end 3] + 0.31}] $gap]
      set run {}
    }
  }
  return $islands
}

# tap strips on a row's gate side: diffusion, net, x extent and via; a row of one type has one
# strip, an NMOS row with PMOS islands a substrate strip broken at each island's well
proc row_taps {row} {
  set left [expr {-[lindex [row_size $row] 0] / 2}]
  set types [lsort -unique [lmap outline [row_outlines $row] {lindex $outline 1}]]
  if {[llength $types] == 1} {
    set diffusion [expr {$types eq "n" ? "psubdiff" : "nsubdiff"}]
    set net [expr {$types eq "n" ? "VSS" : "VDD"}]
    return [list [list $diffusion $net [expr {$left - 1.2}] [expr {-$left + 0.4}] [expr {$left - 0.8}]]]
  }
  if {[lindex [row_outlines $row] 0 1] ne "n"} { error "a mixed row must begin with an NMOS" }
  set taps {}
  set start [expr {$left - 1.2}]
  set via [expr {$left - 0.8}]
  foreach island [row_islands $row] {
    lassign $island low high gap
    lappend taps [list psubdiff VSS $start [expr {$low - 0.3}] $via]
    lappend taps [list nsubdiff VDD [expr {$low + 0.3}] [expr {$high - 0.3}] $gap]
    set start [expr {$high + 0.3}]
    set via [expr {$start + 0.4}]
  }
  lappend taps [list psubdiff VSS $start [expr {-$left + 1.2}] [expr {-$left + 0.8}]]
  return $taps
}

# place a row's devices and bars about the axis; returns its gate pins, with the tap's, and
# its source and drain pins
proc place_row {row flip base} {
  lassign [row_size $row] width height
  set left [expr {-$width / 2}]
  set x $left
  set pins(gate) {}
  set pins(sd) {}
  set bars [row_bars $row]
  array unset ::bar_x
  foreach name $row {
    if {[string is double $name]} {
      set x [expr {$x + $name}]
      continue
    }
    foreach {kind net px py} [place_device $name $x $base $flip $bars] {
      lappend pins($kind) $net $px $py
    }
    set x [expr {$x + 2 * [lindex [dev_size $name] 0] + $::device_gap}]
  }
  foreach net $bars {
    lappend pins(sd) $net {*}[draw_bar $::bar_x($net) [expr {$base - $flip * $::strap_depth}] $flip]
  }
  set tap [expr {$flip > 0 ? $base + $height + 0.5 : $base - $height - 0.5}]
  foreach item [row_taps $row] {
    lassign $item diffusion net low high via
    lappend pins(gate) $net $via [expr {$tap - $flip * 0.15}]
  }
  return [list $pins(gate) $pins(sd)]
}

# pins a row will show to the channel above it
proc pins_up {row flip} {
  set ::dry 1
  lassign [place_row $row $flip 0] gate_pins sd_pins
  set ::dry 0
  return [expr {$flip > 0 ? $gate_pins : $sd_pins}]
}

# spine positions: a pair mirrored about the axis, a lone net on both sides
proc assign_spines {groups slot} {
  foreach group $groups {
    set offset [expr {$slot * $::spine_pitch}]
    switch [llength $group] {
      1 { set ::spine_x($group) [list [expr {-$offset}] $offset] }
      2 {
        set ::spine_x([lindex $group 0]) [expr {-$offset}]
        set ::spine_x([lindex $group 1]) $offset
      }
    }
    incr slot
  }
}

# x extents of the nets of a channel, with their spines and their partners' mirrored pins
proc channel_spans {pins} {
  set spans [dict create]
  foreach {net px py} $pins { dict lappend xs $net $px }
  if {![info exists xs]} { return $spans }
  foreach net [dict keys $xs] {
    set all [dict get $xs $net]
    if {[info exists ::spine_x($net)] && $net in $::spined} { lappend all {*}$::spine_x($net) }
    if {$net in $::paired && [dict exists $xs [partner $net]]} {
      foreach px [dict get $xs [partner $net]] { lappend all [expr {-$px}] }
      if {[info exists ::spine_x([partner $net])]} {
        foreach px $::spine_x([partner $net]) { lappend all [expr {-$px}] }
      }
    }
    set low [tcl::mathfunc::min {*}$all]
    set high [expr {max([tcl::mathfunc::max {*}$all], $low + 0.45)}]
    dict set spans $net [list [expr {$low - 0.15}] [expr {$high + 0.15}]]
  }
  return $spans
}

load comparator
box 0um 0um 0um 0um

# divide the split devices into their parts
foreach {name parts} $split {
  lassign $dev($name) type w l nf drain gate source
  for {set i 0} {$i < $parts} {incr i} {
    set dev($name.$i) [list $type [expr {double($w) / $parts}] $l $nf $drain $gate $source]
  }
}

# orient the rows, trim rows facing each other in pairs
set flips {}
set drawn {}
foreach row $rows {
  if {[lindex $row 0] eq "flip"} {
    lappend drawn [lrange $row 1 end]
    lappend flips -1
  } else {
    lappend drawn $row
    lappend flips 1
  }
}
set rows $drawn
set trim_first [llength $rows]
set k 0
foreach row $trim_rows {
  lappend rows $row
  lappend flips [expr {$k % 2 ? -1 : 1}]
  incr k
}

# collect the nets each row reaches up and down
set reach_up {}
set reach_down {}
foreach row $rows flip $flips {
  lassign [row_nets $row] gate_nets sd_nets
  if {$flip > 0} {
    lappend reach_up $gate_nets
    lappend reach_down $sd_nets
  } else {
    lappend reach_up $sd_nets
    lappend reach_down $gate_nets
  }
}

# spine slots, and the nets that may get a spine: those in two channels, on both sides of
# one, or on a capacitor
set spine_x($axis_spine) 0
assign_spines $spine_slots 1
assign_spines $kick_spines $kick_slot
set spined {}
foreach {name item} [array get mim] { lappend spined {*}[lrange $item 2 3] }
for {set r 0} {$r <= [llength $rows]} {incr r} {
  set above [expr {$r > 0 ? [lsort -unique [lindex $reach_down [expr {$r - 1}]]] : {}}]
  set below [expr {$r < [llength $rows] ? [lsort -unique [lindex $reach_up $r]] : {}}]
  foreach net [concat $above $below] { incr seen($net) }
}
foreach net [array names seen] {
  if {$seen($net) > 1} { lappend spined $net }
}

# place channels and rows from the top
set first 0
set channel_pins {}
for {set r 0} {$r <= [llength $rows]} {incr r} {
  set above [expr {$r > 0 ? [lindex $reach_down [expr {$r - 1}]] : {}}]
  set below [expr {$r < [llength $rows] ? [lindex $reach_up $r] : {}}]
  # two trim rows whose sources and drains face each other share tracks only where they
  # are drawn alike, since otherwise drops and rises of different nets meet
  set share_all [expr {$r > 0 && $r < [llength $rows]}]
  if {$r > $trim_first && $r < [llength $rows] && [lindex $flips $r] < 0} {
    set share_all [expr {[row_pattern [lindex $rows [expr {$r - 1}]]] eq [row_pattern [lindex $rows $r]]}]
  }
  set pins_down [expr {$r > 0 ? $row_pins_down : {}}]
  set pins_below [expr {$r < [llength $rows] ? [pins_up [lindex $rows $r] [lindex $flips $r]] : {}}]
  lassign [channel_tracks $above $below $first $share_all [channel_spans [concat $pins_down $pins_below]]] tracks last
  foreach {net group y} $tracks {
    set track_y($net,$r,$group) $y
    lappend net_tracks($net) "$net,$r,$group"
    lappend extent($net) $y
  }
  if {$r == [llength $rows]} {
    lappend channel_pins $pins_down {}
    break
  }

  set row [lindex $rows $r]
  set flip [lindex $flips $r]
  lassign [row_size $row] width height
  set sd_gap [expr {[row_strapped $row] ? $row_gap : $contact_gap}]
  set row_top [expr {$last - ($flip > 0 ? $row_gap : $sd_gap)}]
  set row_bottom [expr {$row_top - $height}]
  set base [expr {$flip > 0 ? $row_bottom : $row_top}]
  set type [lindex $dev([lindex [devices $row] 0]) 0]
  set body [expr {$type eq "n" ? "VSS" : "VDD"}]
  if {$r == $trim_first} { set trim_top $row_top }

  # place devices left to right about the axis
  set left [expr {-$width / 2}]
  lassign [place_row $row $flip $base] gate_pins sd_pins

  # tap the substrate or well on the gate side
  set tap [expr {$flip > 0 ? $row_top + 0.5 : $row_bottom - 0.5}]
  foreach item [row_taps $row] {
    lassign $item diffusion net low high via
    rect $diffusion $low [expr {$tap - 0.15}] $high [expr {$tap + 0.15}]
    rect ${diffusion}cont [expr {$low + 0.07}] [expr {$tap - 0.08}] [expr {$high - 0.07}] [expr {$tap + 0.08}]
    rect metal1 [expr {$low + 0.02}] [expr {$tap - 0.13}] [expr {$high - 0.02}] [expr {$tap + 0.13}]
    via via1 $via $tap
  }
  if {$type eq "p"} {
    rect nwell [expr {$left - 1.6}] [expr {$row_bottom - 0.45}] [expr {-$left + 0.75}] [expr {$tap + 0.55}]
  }

  # well islands of the PMOS in an NMOS row, from their switch side to past the tap
  if {$type eq "n"} {
    foreach island [row_islands $row] {
      lassign $island low high
      rect nwell $low [expr {$base + $flip * 0.1}] $high [expr {$tap + $flip * 0.55}]
    }
  }

  if {$flip > 0} {
    lappend channel_pins $pins_down $gate_pins
    set row_pins_down $sd_pins
  } else {
    lappend channel_pins $pins_down $sd_pins
    set row_pins_down $gate_pins
  }
  puts [format "row %d: %d devices, %.2f x %.2f um, top at %.2f um" $r [llength [devices $row]] $width $height $row_top]
  set first [expr {$row_bottom - ($flip > 0 ? $sd_gap : $row_gap)}]
}

# connect every pin to its track on metal2
set r 0
foreach {pins_down pins_up} $channel_pins {
  foreach {net px py} $pins_down {
    set key [expr {[info exists track_y($net,$r,m)] ? "$net,$r,m" : "$net,$r,u"}]
    set y $track_y($key)
    set low [expr {min($y - 0.15, $py)}]
    rect metal2 [expr {$px - 0.1}] $low [expr {$px + 0.1}] [expr {max($y + 0.15, $py)}]
    via via2 $px $y
    lappend reach($key) $px
    lappend drops($r) $key $px $low $py
  }
  foreach {net px py} $pins_up {
    set key [expr {[info exists track_y($net,$r,m)] ? "$net,$r,m" : "$net,$r,l"}]
    set y $track_y($key)
    set high [expr {max($y + 0.15, $py)}]
    rect metal2 [expr {$px - 0.1}] [expr {min($y - 0.15, $py)}] [expr {$px + 0.1}] $high

    # join a rise to a drop onto the same track close by, as two Via2 there would be too close
    set near {}
    foreach {other ox oy1 oy2} [expr {[info exists drops($r)] ? $drops($r) : {}}] {
      if {$other eq $key && abs($ox - $px) < 0.405} { set near $ox }
    }
    if {$near ne ""} {
      rect metal2 [expr {$px - 0.1}] [expr {$y - 0.15}] [expr {$near + 0.1}] [expr {$y + 0.15}]
    } else {
      via via2 $px $y
    }
    lappend reach($key) $px
    lappend rises($r) $key $px $py $high
  }
  incr r
}

# check metal2 spacing between drops and rises to different tracks
set clashes 0
foreach r [array names drops] {
  if {![info exists rises($r)]} { continue }
  foreach {net x y1 y2} $drops($r) {
    foreach {other ox oy1 oy2} $rises($r) {
      if {$net ne $other && abs([snap $x] - [snap $ox]) < 0.405 && $oy2 + 0.205 > $y1} {
        puts "channel $r: $net at $x and $other at $ox overlap on metal2"
        incr clashes
      }
    }
  }
}
if {$clashes} { error "$clashes metal2 clashes" }


# place the tail capacitor over the trim rows
set tapped {}
set cap_top [expr {$trim_top - 2.5}]
lassign $mim(XC1) w l
set cap_places [list XC1 [expr {-$w / 2 - 0.6}] [expr {$cap_top - $l - 1.2}]]
foreach {name x0 y0} $cap_places {
  lassign $mim($name) w l top bottom
  puts "placing $name ($top, $bottom)"
  box [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
  magic::gencell sg13g2::cap_cmim $name w $w l $l
  set y1 [expr {$y0 + $l + 1.2}]

  # bring the top plate out on TopMetal1 and down beside the bottom plate
  set tx $spine_x($top)
  set ty [expr {$y1 + 1.6}]
  rect metal6 [expr {$tx - 0.9}] [expr {$y1 - 1.8}] [expr {$tx + 0.9}] [expr {$ty + 0.9}]
  rect metal5 [expr {$tx - 0.5}] [expr {$ty - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 1.1}]
  rect via5 [expr {$tx - 0.31}] [expr {$ty - 0.31}] [expr {$tx + 0.31}] [expr {$ty + 0.31}]
  via via4 $tx [expr {$ty + 0.7}]
  lappend extent($top) [expr {$ty + 0.7}]
  lappend tapped $top

  # tab the bottom plate below
  set bx [lindex $spine_x($bottom) [expr {$x0 < 0 ? 0 : "end"}]]
  set by [expr {$y0 - 0.6}]
  rect metal5 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$y0 + 0.3}]
  via via4 $bx $by
  lappend extent($bottom) $by
  lappend tapped $bottom
}

# run metal4 spines for nets on more than one track
foreach net [array names net_tracks] {
  if {[llength $net_tracks($net)] < 2 && $net ni $tapped} { continue }
  if {![info exists spine_x($net)]} { error "net $net has no spine slot" }
  set low [tcl::mathfunc::min {*}$extent($net)]
  set high [tcl::mathfunc::max {*}$extent($net)]
  foreach sx $spine_x($net) {
    rect metal4 [expr {$sx - 0.1}] [expr {$low - 0.15}] [expr {$sx + 0.1}] [expr {$high + 0.15}]
    foreach key $net_tracks($net) {
      via via3 $sx $track_y($key)
      lappend reach($key) $sx
    }
  }
}

# draw metal3 tracks, both nets of a pair over the same extent
foreach key [array names reach] {
  lassign [split $key ,] net r group
  set y $track_y($key)
  set low [tcl::mathfunc::min {*}$reach($key)]
  set high [tcl::mathfunc::max {*}$reach($key)]
  if {$net in $paired && [info exists reach([partner $net],$r,$group)]} {
    foreach px $reach([partner $net],$r,$group) {
      set low [expr {min($low, -$px)}]
      set high [expr {max($high, -$px)}]
    }
  }
  set high [expr {max($high, $low + 0.45)}]
  rect metal3 [expr {$low - 0.15}] [expr {$y - 0.1}] [expr {$high + 0.15}] [expr {$y + 0.1}]
}

# label the ports on their first tracks
set index 1
foreach net $ports {
  set key [lindex $net_tracks($net) 0]
  set y $track_y($key)
  set px [lindex $reach($key) 0]
  box [snap [expr {$px - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$px + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c metal3
  port make $index
  incr index
}

# write the layout
select top cell
puts "comparator bounding box (um): [box values]"
puts "writing build/layout/comparator.gds"
file mkdir build/layout
gds write build/layout/comparator.gds


# TDC

# Every TDC cell has a PMOS row over VDD at y = 0 and an NMOS row under VSS at its top, each
# with its sources and drains facing its own rail, so that supply pins strap straight to the
# rail on metal1. Tracks lie in channel b (PMOS sources and drains, b0 nearest the rail),
# m (gates) and t (NMOS sources and drains, t0 nearest the row). The rails themselves are
# drawn in the top cell, shared by the rows on either side of them. The track pitch is the
# comparator's.
set gate_gap 0.6

# set out the tracks, row bases, well and height of one frame from the first track's height,
# the track counts, the rows' heights and the margin above the last track (um)
proc tdc_frame {frame first b_tracks pmos_height m_tracks nmos_height t_tracks margin} {
  global tdc_frame track_pitch gate_gap
  set y $first
  for {set i 0} {$i < $b_tracks} {incr i} {
    set tdc_frame($frame,b$i) $y
    set y [expr {$y + $track_pitch}]
  }
  set tdc_frame($frame,pbase) $y
  set tdc_frame($frame,well) [expr {$y + $pmos_height + 0.43}]
  set y [expr {$y + $pmos_height + $gate_gap}]
  for {set i 0} {$i < $m_tracks} {incr i} {
    set tdc_frame($frame,m$i) $y
    set y [expr {$y + $track_pitch}]
  }
  set y [expr {$y - $track_pitch + $gate_gap + $nmos_height}]
  set tdc_frame($frame,nbase) $y
  for {set i 0} {$i < $t_tracks} {incr i} {
    set y [expr {$y + $track_pitch}]
    set tdc_frame($frame,t$i) $y
  }
  set tdc_frame($frame,height) [expr {$y + $margin}]
}
tdc_frame line 0.45 4 2.27 4 1.77 3 0.45
tdc_frame detector 0.45 2 1.87 2 1.57 1 1.45
set line_height $tdc_frame(line,height)
set detector_height $tdc_frame(detector,height)

# devices: name, type, W, L (um), drain, gate, source, centre x
proc tdc_stage_devices {imbalance} {
  return [list \
    {P1 p 0.5 0.13 SL SG VDD 1.005} \
    {P2 p 0.375 2 SA SB SL 3.25} \
    [list P4 p $imbalance 2 SA VSS SL 6.46] \
    {P3 p 0.375 2 SB SA SL 9.67} \
    {P5 p 0.6 0.13 SGN SA VDD 14.345} \
    {N3 n 0.225 2.25 SA SG VSS 2.095} \
    {N4 n 0.225 2.25 SB SG VSS 5.585} \
    {N1 n 0.5 2 SA SB VSS 8.92} \
    {N2 n 0.5 2 SB SA VSS 12.10} \
    {N5 n 0.3 0.13 SGN SA VSS 14.345}]
}

# tracks: net and track
set stage_tracks {
  SL b3  SA b2  SB b1  SGN b1
  VSS m0  SB m1  SA m2  SG m3  SGN m3
  SA t0  SB t1  VSS t2  SGN t2
}

# spines: net, x, and the ends beyond its tracks
# The output spine reaches down to the rail, where the detector half next to the stage
# picks it up.
set stage_spines {{SA 6.0} {VSS 7.1} {SB 9.5} {SGN 15.3 -0.1}}
set stage_width 15.9

# P4's gate sits next to the VDD rail, so it reaches VSS through its spine onto N1's source,
# which is strapped to the rail and given a via as well
set stage_extras {N1 VSS}

set detector_devices {
  {PA p 0.6 0.13 M IN VDD 13.5}
  {PB p 0.6 0.13 OUT FB M 12.0}
  {NA n 0.3 0.13 OUT IN VSS 13.5}
  {NB n 0.3 0.13 OUT FB VSS 12.0}
}
set detector_tracks {M b1  OUT b0  IN m0  FB m1  OUT t0}

# The crossover in the top cell joins the two halves on tracks near and far from the axis,
# so the feedback spine stops short of the axis and the cell's margin above its last track
# stays clear of metal3 and metal4.
set crossover {out 10.4 feedback 11.0 turn 9.8 near 0.45 far 1.0}
set detector_spines [list {OUT 10.4} [list FB 11.0 [expr {$detector_height - [dict get $crossover near] + 0.15}]] {IN 15.3 -0.1}]

set clear_devices {
  {CP p 0.6 0.13 CLRB CLR VDD 7.0}
  {CN n 0.3 0.13 CLRB CLR VSS 7.0}
}
set clear_tracks {CLRB b1  CLR m0  CLRB t0}
set clear_spines [list [list CLRB 9.0 -0.1 [expr {$detector_height + 0.1}]]]

# line input: pull-down, clear pull-up and the long keeper
set entry_devices {
  {EK p 0.15 10 OUT IN VDD 5.97}
  {EP p 1 0.13 OUT CLRB VDD 12.245}
  {EN n 0.5 0.13 OUT IN VSS 5.97}
}
set entry_tracks {OUT b3  CLRB m2  IN m3  OUT m3  OUT t0}
set entry_spines {{OUT 13.2} {CLRB 9.0 -0.1}}
set entry_width 14.0

# trim loads: one unit per finger, interleaved so that every bit shares the row's centroid
set trim_order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set trim_length 2
set trim_unit [expr {$trim_length + 0.68}]
set trim_pitch [expr {$trim_unit + 0.5}]
set trim_first [expr {0.6 + $trim_unit / 2}]
proc trim_devices {dummy} {
  set devices {}
  set i 0
  foreach bit $::trim_order {
    set net [expr {$dummy ? "VSS" : "TRIM$bit"}]
    lappend devices [list U$i p 1 $::trim_length $net SG $net [expr {$::trim_first + $i * $::trim_pitch}]]
    incr i
  }
  return $devices
}
set trim_width [expr {1.2 + 15 * $trim_unit + 14 * 0.5}]

# Place one single-finger device as place_device does, but with each gate contact kept to
# its own gate: on a narrow long device the generator's gate strap comes within 0.175 um of
# the contact metal (M1.b). Pins on the rail net strap straight to the rail.
proc tdc_device {cell name x base flip rail rail_y} {
  lassign $::dev($name) type w l nf drain gate source
  lassign [dev_size $name] half wf
  set cx [expr {$x + $half}]
  set cy [expr {$base + $flip * (0.545 + $wf / 2)}]
  if {$type eq "n"} {
    set ly [expr {$cy - $wf / 2 - 0.275}]
    set lx [expr {$cx - $half}]
  } else {
    set ly [expr {$cy - $wf / 2 - 0.405}]
    set lx [expr {$cx - $half - 0.31}]
  }
  set before [cellname list allcells]
  box [snap $lx]um [snap $ly]um [snap $lx]um [snap $ly]um
  set instance [string map {. _} $name]
  magic::gencell sg13g2::sg13_lv_${type}mos $instance w $wf l $l nf $nf \
    guard 0 topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0
  if {$flip < 0} {
    if {$type ne "n"} { error "$name: only NMOS rows can be flipped" }
    select cell $instance
    upsidedown
  }

  # note generated cells whose channel must be narrowed
  set def [lmap c [cellname list allcells] { if {$c in $before} continue; set c }]
  if {[llength $def] && round($wf * 1000) % 10} { lappend ::narrow $def $type $wf }

  set pins {}
  foreach {net sx} [device_strips $name $x] {
    if {$net eq $rail} {
      rect metal1 [expr {$sx - 0.13}] [expr {$rail_y - $flip * 0.13}] [expr {$sx + 0.13}] [expr {$base + $flip * 0.6}]
      continue
    }
    rect metal1 [expr {$sx - 0.13}] [expr {$base - $flip * 0.15}] [expr {$sx + 0.13}] [expr {$base + $flip * 0.6}]
    via via1 $sx $base
    lappend pins sd $net $sx [expr {$base + $flip * 0.15}]
  }
  set contact [expr {$cy + $flip * ($wf / 2 + 0.125)}]
  set gy [expr {$contact + $flip * 0.45}]
  rect metal1 [expr {$cx - 0.13}] [expr {$contact - $flip * 0.05}] [expr {$cx + 0.13}] [expr {$gy + $flip * 0.15}]
  via via1 $cx $gy
  lappend pins gate $gate $cx [expr {$gy - $flip * 0.15}]
  return $pins
}

# The generator centres the gate on the 5 nm grid, so a finger width that is an odd multiple
# of 5 nm (0.375, 0.225 um) comes out 5 nm too wide. The channel's outer 5 nm is turned back
# into plain poly once every cell is drawn, since the generator redraws a shared cell each
# time a device of its size is placed.
proc narrow_channels {} {
  foreach {def type width} $::narrow {
    load $def
    box -20um -20um 20um 20um
    select area ${type}fet
    lassign [select bbox] x1 y1 x2 y2
    select clear

    # take the strip off the whole straight edge: the full diffusion, or on a dogbone the
    # narrow part between its contact ends
    if {$width < 0.2995} {
      set xa [expr {$x1 - 0.07}]
      set xb [expr {$x2 + 0.07}]
    } else {
      box -20um [snap $y1]um 20um [snap [expr {$y1 + 0.005}]]um
      select area ${type}diff
      lassign [select bbox] xa ya xb yb
      select clear
    }
    box [snap $xa]um [snap $y1]um [snap $xb]um [snap [expr {$y1 + 0.005}]]um
    erase ${type}diff
    erase ${type}fet
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap [expr {$y1 + 0.005}]]um
    paint poly
    puts [format "narrowed %s to %.3f um" $def [expr {$y2 - $y1 - 0.005}]]
  }
}
set narrow {}

# draw one cell from its table; edges are tracks run out to the cell's side, taps are vias
# from a track straight up or down to a rail
proc tdc_cell {name frame width devices tracks spines {edges {}} {extras {}} {taps {}}} {
  global tdc_frame dev
  set height $tdc_frame($frame,height)
  puts "drawing $name"
  load $name
  box 0um 0um 0um 0um
  set track_y [dict create]
  foreach {net track} $tracks {
    dict set track_y "$net [string index $track 0]" $tdc_frame($frame,$track)
  }

  # place devices, supply pins strapped to their rails
  set pins {}
  foreach item $devices {
    lassign $item device type w l drain gate source centre
    set key $name.$device
    set dev($key) [list $type $w $l 1 $drain $gate $source]
    set x [expr {$centre - [lindex [dev_size $key] 0]}]
    if {$type eq "p"} {
      set base $tdc_frame($frame,pbase)
      set flip 1
      set rail VDD
      set rail_y 0
      set sd b
    } else {
      set base $tdc_frame($frame,nbase)
      set flip -1
      set rail VSS
      set rail_y $height
      set sd t
    }
    foreach {kind net px py} [tdc_device $name $key $x $base $flip $rail $rail_y] {
      lappend pins $net [expr {$kind eq "gate" ? "m" : $sd}] $px $py
    }
    foreach {extra net} $extras {
      if {$extra ne $device} { continue }
      foreach {strip sx} [device_strips $key $x] {
        if {$strip ne $net} { continue }
        via via1 $sx $base
        lappend pins $net $sd $sx [expr {$base + $flip * 0.15}]
      }
    }
  }

  # drop every pin onto its track on metal2
  set segments {}
  set reach [dict create]
  set cuts [dict create]
  foreach {net channel px py} $pins {
    if {![dict exists $track_y "$net $channel"]} { error "$name: $net has no track in channel $channel" }
    set y [dict get $track_y "$net $channel"]
    set low [expr {min($y - 0.15, $py)}]
    set high [expr {max($y + 0.15, $py)}]
    rect metal2 [expr {$px - 0.1}] $low [expr {$px + 0.1}] $high
    lappend segments $channel $net $px $low $high
    dict lappend reach "$net $channel" $px
    dict lappend cuts "$net $channel" $px
  }
  foreach {net channel px} $taps {
    set y [dict get $track_y "$net $channel"]
    set rail_y [expr {$net eq "VDD" ? 0 : $height}]
    rect metal2 [expr {$px - 0.1}] [expr {min($y, $rail_y) - 0.15}] [expr {$px + 0.1}] [expr {max($y, $rail_y) + 0.15}]
    rect metal1 [expr {$px - 0.15}] [expr {$rail_y - 0.15}] [expr {$px + 0.15}] [expr {$rail_y + 0.15}]
    via via1 $px $rail_y
    dict lappend reach "$net $channel" $px
    dict lappend cuts "$net $channel" $px
  }

  # check metal2 between drops and rises of different nets
  foreach {channel net x low high} $segments {
    foreach {other_channel other x2 low2 high2} $segments {
      if {$channel ne $other_channel || $net eq $other} { continue }
      if {abs($x - $x2) < 0.41 && $low < $high2 + 0.21 && $low2 < $high + 0.21} {
        error "$name: $net at $x and $other at $x2 clash on metal2 in channel $channel"
      }
    }
  }

  # one Via2 for each place on a track, none too close to the next
  foreach key [dict keys $cuts] {
    set xs [lsort -real -unique [dict get $cuts $key]]
    set y [dict get $track_y $key]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
      if {$b - $a < 0.41} { error "$name: Via2 of $key at $a and $b too close" }
    }
    foreach px $xs { via via2 $px $y }
    dict set cuts $key $xs
  }

  # run metal4 spines through every track of their net
  foreach spine $spines {
    set net [lindex $spine 0]
    set sx [lindex $spine 1]
    set ends [lrange $spine 2 end]
    set low {}
    set high {}
    foreach key [dict keys $track_y "$net *"] {
      set y [dict get $track_y $key]
      foreach px [expr {[dict exists $cuts $key] ? [dict get $cuts $key] : {}}] {
        if {abs($px - $sx) < 0.4} { error "$name: spine $net at $sx meets a Via2 at $px" }
      }
      via via3 $sx $y
      dict lappend reach $key $sx
      lappend low [expr {$y - 0.15}]
      lappend high [expr {$y + 0.15}]
    }
    set low [tcl::mathfunc::min {*}$low {*}$ends]
    set high [tcl::mathfunc::max {*}$high {*}$ends]
    rect metal4 [expr {$sx - 0.1}] $low [expr {$sx + 0.1}] $high
  }

  # run tracks out to the cell's sides
  foreach {net channel side} $edges {
    dict lappend reach "$net $channel" [expr {$side eq "left" ? 0 : $width}]
  }

  # draw metal3 tracks, keeping nets that share one apart
  set spans {}
  foreach key [dict keys $reach] {
    set xs [dict get $reach $key]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set high [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $low + 0.45)}]
    set y [dict get $track_y $key]
    foreach {other other_y other_low other_high} $spans {
      if {abs($other_y - $y) < 0.4 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
        error "$name: tracks of $key and $other meet"
      }
    }
    lappend spans $key $y $low $high
    rect metal3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
  }

  rect nwell 0 0 $width $tdc_frame($frame,well)
}

# rail with its substrate or well tap, from x1 to x2, metal1 running on to the strap at the end
proc tdc_rail {net y x1 x2 metal_end} {
  set kind [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
  rect $kind $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  rect ${kind}cont [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
  rect metal1 [expr {$x1 - 0.2}] [expr {$y - 0.2}] $metal_end [expr {$y + 0.2}]
  if {$net eq "VDD"} { rect nwell [expr {$x1 - 0.45}] [expr {$y - 0.6}] [expr {$x2 + 0.45}] [expr {$y + 0.6}] }
}

proc tdc_label {net layer x y index} {
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
  label $net c $layer
  port make $index
}

# draw the cells
foreach {name imbalance} {tdc_stage_wide 0.36 tdc_stage_narrow 0.15 tdc_stage_lead 0.46} {
  tdc_cell $name line $stage_width [tdc_stage_devices $imbalance] $stage_tracks $stage_spines \
    {SG m left SGN m right} $stage_extras
}
tdc_cell tdc_trim line $trim_width [trim_devices 0] \
  {TRIM3 b3 TRIM2 b2 TRIM1 b1 TRIM0 b0 SG m3} {} {SG m left SG m right}
tdc_cell tdc_trim_dummy line $trim_width [trim_devices 1] {VSS b3 SG m3} {} \
  {SG m left SG m right} {} {VSS b 0.3}
tdc_cell tdc_entry line $entry_width $entry_devices $entry_tracks $entry_spines {IN m left OUT m right}
tdc_cell tdc_detector detector $stage_width $detector_devices $detector_tracks $detector_spines
tdc_cell tdc_clear detector $entry_width $clear_devices $clear_tracks $clear_spines {CLR m left}

# Columns left to right: line inputs, stage 0, trim loads, stages 1 to 8 over their
# detectors. The S line and its detector halves lie above the axis (a VSS rail at y = 0),
# the P line and its halves are their mirror images below it.
load tdc
box 0um 0um 0um 0um
set x 0
set columns {}
foreach {kind s_cell p_cell width} [list \
  entry tdc_entry tdc_entry $entry_width \
  stage tdc_stage_lead tdc_stage_narrow $stage_width \
  trim tdc_trim tdc_trim_dummy $trim_width \
  detected tdc_stage_wide tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width \
  detected tdc_stage_narrow tdc_stage_wide $stage_width] {
  getcell $s_cell child 0 0 parent ${x}um ${detector_height}um
  getcell $p_cell v child 0 0 parent ${x}um [expr {-$detector_height}]um
  if {$kind eq "detected"} {
    getcell tdc_detector v child 0 0 parent ${x}um ${detector_height}um
    getcell tdc_detector child 0 0 parent ${x}um [expr {-$detector_height}]um
  }
  if {$kind eq "entry"} {
    getcell tdc_clear v child 0 0 parent ${x}um ${detector_height}um
  }
  lappend columns $kind $x
  set x [expr {$x + $width}]
}
set right $x
puts [format "tdc: %d columns, %.2f um wide" [expr {[llength $columns] / 2}] $right]

# join the detector halves across the axis: each half's output reaches the other's feedback
# gate, the S output on the inner turn and the P output around it
set index 1
set detector 0
foreach {kind x} $columns {
  if {$kind ne "detected"} { continue }
  incr detector
  set out [expr {$x + [dict get $crossover out]}]
  set feedback [expr {$x + [dict get $crossover feedback]}]
  set turn [expr {$x + [dict get $crossover turn]}]
  set near [dict get $crossover near]
  set far [dict get $crossover far]
  set inner [expr {$detector_height - $tdc_frame(detector,t0)}]
  rect metal4 [expr {$out - 0.1}] [expr {-$near - 0.15}] [expr {$out + 0.1}] [expr {$inner + 0.15}]
  rect metal4 [expr {$out - 0.1}] [expr {-$inner - 0.15}] [expr {$out + 0.1}] [expr {-$far + 0.15}]
  rect metal4 [expr {$turn - 0.1}] [expr {-$far - 0.15}] [expr {$turn + 0.1}] [expr {$near + 0.15}]
  rect metal3 [expr {$out - 0.15}] [expr {-$near - 0.1}] [expr {$feedback + 0.15}] [expr {-$near + 0.1}]
  rect metal3 [expr {$turn - 0.15}] [expr {$near - 0.1}] [expr {$feedback + 0.15}] [expr {$near + 0.1}]
  rect metal3 [expr {$turn - 0.15}] [expr {-$far - 0.1}] [expr {$out + 0.15}] [expr {-$far + 0.1}]
  foreach {vx vy} [list $out -$near $feedback -$near $feedback $near $turn $near $turn -$far $out -$far] {
    via via3 $vx $vy
  }
  lappend outputs T$detector $out
}

# clear line from the S input through the clear inverter to the P input
set clear_x [expr {[lindex [lindex $entry_spines 1] 1]}]
rect metal4 [expr {$clear_x - 0.1}] [expr {-$detector_height - 0.1}] [expr {$clear_x + 0.1}] 0.1

# rails, joined by straps beyond the last column
set vss_strap [expr {$right + 0.8}]
set vdd_strap [expr {$right + 1.6}]
set top [expr {$detector_height + $line_height}]
foreach y [list $top 0 [expr {-$top}]] { tdc_rail VSS $y 0 $right [expr {$vss_strap + 0.3}] }
foreach y [list $detector_height [expr {-$detector_height}]] { tdc_rail VDD $y 0 $right [expr {$vdd_strap + 0.3}] }
rect metal2 [expr {$vss_strap - 0.15}] [expr {-$top - 0.2}] [expr {$vss_strap + 0.15}] [expr {$top + 0.2}]
rect metal2 [expr {$vdd_strap - 0.15}] [expr {-$detector_height - 0.2}] [expr {$vdd_strap + 0.15}] [expr {$detector_height + 0.2}]
foreach y [list $top 0 [expr {-$top}]] { via via1 $vss_strap $y }
foreach y [list $detector_height [expr {-$detector_height}]] { via via1 $vdd_strap $y }

# label the ports in the schematic's order
set chain_y [expr {$detector_height + $tdc_frame(line,m3)}]
tdc_label START metal3 0.2 $chain_y $index
tdc_label STOP metal3 0.2 [expr {-$chain_y}] [incr index]
tdc_label CLR metal3 0.2 [expr {$detector_height - $tdc_frame(detector,m0)}] [incr index]
set trim_x [dict get $columns trim]
foreach bit {0 1 2 3} {
  set y $tdc_frame(line,b$bit)
  set first [lsearch $trim_order $bit]
  set strip [expr {$trim_x + $trim_first + $first * $trim_pitch - $trim_unit / 2 + 0.15}]
  tdc_label TRIM$bit metal3 $strip [expr {$detector_height + $y}] [incr index]
}
foreach {net px} $outputs { tdc_label $net metal4 $px [expr {$near + 0.6}] [incr index] }
tdc_label VDD metal2 $vdd_strap 0 [incr index]
tdc_label VSS metal2 $vss_strap 0 [incr index]

narrow_channels
load tdc

# write the layout
select top cell
puts "tdc bounding box (um): [box values]"
puts "writing build/layout/tdc.gds"
gds write build/layout/tdc.gds
quit -noprompt
