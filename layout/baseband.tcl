# SIZES
# Cell, device, model, total width and length in um, and the finger count, as in the
# schematics. For rppd the count is the number of equal series segments, for cap_cmim the number
# of equal parallel units. Nets are drain, gate and source (rppd and cap_cmim: the two ends).
set devices {
  tia  MB0   pmos 16    2      2  ibias   ibias   vdd
  tia  MB1   pmos 16    2      2  nbias   ibias   vdd
  tia  MB2   nmos 4     1      1  nbias   nbias   vss
  tia  MB3   nmos 4     1      1  pload   nbias   vss
  tia  MB4   pmos 5     2      1  pload   pload   vdd
  tia  MR1   nmos 1     1      1  vref    nbias   vss
  tia  RR    rppd 0.5   21.54  1  vdd     -       sref
  tia  MR2   pmos 49.5  1      9  vref    vref    sref
  tia  MT    nmos 4     1      1  tail    nbias   vss
  tia  MAP   nmos 5     1      1  sense   out_p   tail
  tia  MAN   nmos 5     1      1  sense   out_n   tail
  tia  MAR   nmos 10    1      2  refside vref    tail
  tia  MPA   pmos 28    0.5    4  sense   sense   vdd
  tia  MPB   pmos 28    0.5    4  refside refside vdd
  tia  MPC   pmos 28    0.5    4  cmfb    sense   vdd
  tia  MPD   pmos 28    0.5    4  nsub    refside vdd
  tia  MND   nmos 2.3   1      1  nsub    nsub    vss
  tia  MNE   nmos 1.15  1      1  cmfb    nsub    vss
  tia  M5D   nmos 1     1      1  cmfb    cmfb    vss
  tia  RC    rppd 0.5   120    4  cmfb    -       lag
  tia  CM    cmim 25.82 25.82  1  lag     -       vss
  tia  M3P   nmos 70    1      14 boost_p in_p    vss
  tia  M4P   pmos 100   2      20 boost_p pload   vdd
  tia  M1P   nmos 40    2      8  out_p   boost_p in_p
  tia  M5P   nmos 0.67  1      1  in_p    cmfb    vss
  tia  CINP  cmim 51.64 51.64  4  in_p    -       vss
  tia  M3N   nmos 70    1      14 boost_n in_n    vss
  tia  M4N   pmos 100   2      20 boost_n pload   vdd
  tia  M1N   nmos 40    2      8  out_n   boost_n in_n
  tia  M5N   nmos 0.67  1      1  in_n    cmfb    vss
  tia  CINN  cmim 51.64 51.64  4  in_n    -       vss
  load MB0   pmos 16    2      2  ibias   ibias   vdd
  load RD    rppd 0.5   4.62   1  vdd     -       tre
  load RXA   rppd 0.5   20.76  1  vdd     -       txa
  load RXB   rppd 0.5   20.76  1  vdd     -       txb
  load RREIP rppd 0.5   69.24  2  tre     -       sreip
  load MREIP pmos 11    1      2  ip      ip      sreip
  load RNGIP rppd 0.5   138.46 4  tre     -       sngip
  load MNGIP pmos 5.5   1      1  ip      in      sngip
  load RREIN rppd 0.5   69.24  2  tre     -       srein
  load MREIN pmos 11    1      2  in      in      srein
  load RNGIN rppd 0.5   138.46 4  tre     -       sngin
  load MNGIN pmos 5.5   1      1  in      ip      sngin
  load RREQP rppd 0.5   69.24  2  tre     -       sreqp
  load MREQP pmos 11    1      2  qp      qp      sreqp
  load RNGQP rppd 0.5   138.46 4  tre     -       sngqp
  load MNGQP pmos 5.5   1      1  qp      qn      sngqp
  load RREQN rppd 0.5   69.24  2  tre     -       sreqn
  load MREQN pmos 11    1      2  qn      qn      sreqn
  load RNGQN rppd 0.5   138.46 4  tre     -       sngqn
  load MNGQN pmos 5.5   1      1  qn      qp      sngqn
  load RIA1  rppd 0.5   46.16  2  txa     -       sia1
  load MIA1  pmos 22.27 1      3  ip      qn      sia1
  load RIA2  rppd 0.5   46.16  2  txa     -       sia2
  load MIA2  pmos 22.27 1      3  in      qp      sia2
  load RIB1  rppd 0.5   46.16  2  txb     -       sib1
  load MIB1  pmos 22.27 1      3  qp      ip      sib1
  load RIB2  rppd 0.5   46.16  2  txb     -       sib2
  load MIB2  pmos 22.27 1      3  qn      in      sib2
  load CIP   cmim 12.2  12.2   2  ip      -       vss
  load CT0IP cmim 7.95  7.95   2  ip      -       b0ip
  load MS0IP nmos 2     0.13   1  b0ip    trim0   vss
  load CT1IP cmim 11.26 11.26  2  ip      -       b1ip
  load MS1IP nmos 4     0.13   1  b1ip    trim1   vss
  load CT2IP cmim 15.92 15.92  2  ip      -       b2ip
  load MS2IP nmos 8     0.13   1  b2ip    trim2   vss
  load CIN   cmim 12.2  12.2   2  in      -       vss
  load CT0IN cmim 7.95  7.95   2  in      -       b0in
  load MS0IN nmos 2     0.13   1  b0in    trim0   vss
  load CT1IN cmim 11.26 11.26  2  in      -       b1in
  load MS1IN nmos 4     0.13   1  b1in    trim1   vss
  load CT2IN cmim 15.92 15.92  2  in      -       b2in
  load MS2IN nmos 8     0.13   1  b2in    trim2   vss
  load CQP   cmim 12.2  12.2   2  qp      -       vss
  load CT0QP cmim 7.95  7.95   2  qp      -       b0qp
  load MS0QP nmos 2     0.13   1  b0qp    trim0   vss
  load CT1QP cmim 11.26 11.26  2  qp      -       b1qp
  load MS1QP nmos 4     0.13   1  b1qp    trim1   vss
  load CT2QP cmim 15.92 15.92  2  qp      -       b2qp
  load MS2QP nmos 8     0.13   1  b2qp    trim2   vss
  load CQN   cmim 12.2  12.2   2  qn      -       vss
  load CT0QN cmim 7.95  7.95   2  qn      -       b0qn
  load MS0QN nmos 2     0.13   1  b0qn    trim0   vss
  load CT1QN cmim 11.26 11.26  2  qn      -       b1qn
  load MS1QN nmos 4     0.13   1  b1qn    trim1   vss
  load CT2QN cmim 15.92 15.92  2  qn      -       b2qn
  load MS2QN nmos 8     0.13   1  b2qn    trim2   vss
}
set ports {in_ip in_in in_qp in_qn out_ip out_in out_qp out_qn trim0 trim1 trim2 ibias vdd vss}

# DEVICE TABLE
# I.X and Q.X are the two TIAs, L.X the complex load; nets get the top cell's names. The TIAs'
# bias chains are joined at nbias, pload and vref, which therefore keep their own names.
foreach side {I Q} {
  set rename [expr {$side eq "I" ? {in_p in_ip in_n in_in out_p out_ip out_n out_in}
                                 : {in_p in_qp in_n in_qn out_p out_qp out_n out_qn}}]
  foreach {cell name model w l count d g s} $devices {
    if {$cell ne "tia"} continue
    set nets {}
    foreach net [list $d $g $s] {
      if {[dict exists $rename $net]} { set net [dict get $rename $net]
      } elseif {$net ni {vdd vss ibias nbias pload vref -}} { set net [string tolower $side]_$net }
      lappend nets $net
    }
    set device($side.$name) [list $model $w $l $count {*}$nets]
  }
}
foreach {cell name model w l count d g s} $devices {
  if {$cell ne "load"} continue
  set map {ip out_ip in out_in qp out_qp qn out_qn}
  set device(L.$name) [list $model $w $l $count {*}[lmap net [list $d $g $s] {
    expr {[dict exists $map $net] ? [dict get $map $net] : $net}}]]
}

# MIRROR
# The Q partner of an I device or net, and the I name of either.
proc partner {name} {
  if {[string match I.* $name]} { return Q.[string range $name 2 end] }
  if {$name in {L.MB0 L.RD}} { return dummy_[string tolower [string range $name 2 end]] }
  return [string map {IP QP IN QN RXA RXB RIA RIB} $name]
}
proc partner_net {net} {
  foreach {from to} {^i_ q_ ^q_ i_ ip$ qp in$ qn qp$ ip qn$ in ^txa$ txb ^txb$ txa ^sia sib ^sib sia} {
    if {[regexp $from $net]} { return [regsub $from $net $to] }
  }
  return $net
}
proc canonical {net} {
  expr {[regexp {^q_|qp$|qn$|^txb$|^sib} $net] ? [partner_net $net] : $net}
}

# GRID AND RULES
set pitch 0.7
set strap 0.26
set gap 1.2
proc snap {x} { expr {round($x / 0.005) * 0.005} }
proc rect {layer x1 y1 x2 y2} {
  box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
  paint $layer
}
proc via {layers x y {half 0.2}} {
  foreach layer $layers { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }
}

load baseband -silent
units microns
cellname filepath baseband .

# CELLS FROM THE KIT'S GENERATORS
# Each cell is read back for its terminals. A MOS cell has its gates contacted at the bottom
# and every source and drain column via'd up to Metal2.
proc generate {kind args} {
  box values 0 0 0 0
  magic::gencell sg13g2::$kind probe {*}$args
  set cell [instance list celldef probe]
  select cell probe
  delete
  load $cell
  save $cell
  select top cell
  set bbox [box values]
  load baseband
  set file [open $cell.mag]; set text [read $file]; close $file
  set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
  set labels {}
  foreach {- x y label} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $text] {
    dict set labels $label [list [expr {$x*$scale}] [expr {$y*$scale}]]
  }
  list $cell $labels $bbox
}

# An item is a device or one finger of it: its cells with their x offsets, its terminals
# {x y net up} where a Metal2 strap starts, its own wires, and its extent {left right top bottom}
# around its origin, unflipped.
proc make_item {name split} {
  global device
  lassign $device($name) model w l count a g b
  switch $model {
    pmos - nmos {
      set nf [expr {$split ? 1 : $count}]
      set wf [expr {double($w) / $count / max(1, $split)}]
      lassign [generate sg13_lv_$model w $wf l $l nf $nf guard 0 topc 0 botc 1 viagate 0] cell labels bbox
      if {$nf == 1} { set labels [dict replace $labels D0 [dict get $labels D] S1 [dict get $labels S] G0 [dict get $labels G]] }
      lassign [dict get $labels D0] x0 yc
      set p [expr {[lindex [dict get $labels S1] 0] - $x0}]
      set yg [lindex [dict get $labels G0] 1]
      set terminals {}
      set wires {}
      for {set i 0} {$i <= $nf} {incr i} {
        lappend terminals [list [expr {$x0 + $i*$p}] $yc [expr {$i % 2 ? $b : $a}] 0]
      }
      set xg [expr {$x0 + $nf*$p + 0.8}]
      lappend wires [list metal1 $x0 [expr {$yg-0.105}] $xg [expr {$yg+0.105}]] [list via1 $xg $yg]
      lappend terminals [list $xg $yg $g 0]
      lassign $bbox bx1 by1 bx2 by2
      set extent [list $bx1 [expr {$xg+0.4}] $by2 [expr {min($by1, $yg-0.3)}]]
    }
    rppd {
      lassign [generate rppd w $w l [expr {double($l) / $count}] guard 0 bar 0] cell labels
      set yh [lindex [dict get $labels R1] 1]
      set terminals [list [list 0 [expr {-$yh}] $a 0]]
      set wires {}
      for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 ? -$yh : $yh}]
        lappend wires [list metal2 [expr {$k*2.0-0.18}] [expr {$y-0.18}] [expr {$k*2.0+2.18}] [expr {$y+0.18}]]
      }
      set last [expr {($count-1)*2.0}]
      lappend terminals [list $last [expr {$count % 2 ? $yh : -$yh}] $b [expr {$count % 2}]]
      set extent [list -0.6 [expr {$last+0.6}] [expr {$yh+0.3}] [expr {-$yh-0.3}]]
    }
    cmim {
      set side [expr {sqrt(double($w) * $l / $count)}]
      lassign [generate cap_cmim w $side l $side] cell labels
      set h [expr {[snap [expr {$side/2}]]}]
      set yv [expr {-$h-0.6-1.4}]
      set xt [expr {$h-1.2}]
      set xb [expr {-$h+0.6}]
      set wires [list [list metal6 [expr {$xt-0.82}] [expr {$yv-0.65}] [expr {$xt+0.82}] 0] \
                     [list via5 $xt $yv 0.65] [list stack $xt $yv] \
                     [list metal5 [expr {$xb-0.3}] [expr {$yv-0.3}] [expr {$xb+0.3}] [expr {-$h-0.3}]] \
                     [list stack $xb $yv]]
      set terminals [list [list $xt $yv $a 0] [list $xb $yv $b 0]]
      set extent [list [expr {-$h-0.6}] [expr {$h+0.6}] [expr {$h+0.6}] [expr {$yv-0.65}]]
    }
  }
  set cells [list [list $cell 0]]
  if {$model eq "rppd"} { set cells [lmap k [lsearch -all [lrepeat $count x] x] { list $cell [expr {$k*2.0}] }] }
  list $cells $terminals $wires $extent
}

# DUMMIES
# Shorted devices at the ends of the matched rows and in the spare places of the arrays.
proc finger {name split} {
  global device
  lassign $device($name) model w l count
  list $model [expr {double($w) / $count / $split}] $l 1
}
set device(dummy_p) [list {*}[finger L.MREIP 1] vdd vdd vdd]
set device(dummy_q) [list {*}[finger L.MIA1 2] vdd vdd vdd]
set device(dummy_mb0) [list {*}[lrange $device(L.MB0) 0 3] vdd vdd vdd]
set device(dummy_rd) [list {*}[lrange $device(L.RD) 0 3] vdd - vdd]
set device(dummy_c) [list cmim {*}[lrange $device(L.CT0IP) 1 2] [lindex $device(L.CT0IP) 3] vss - vss]

# ROWS
# Each row gives its kind, whether it is centred (no gap for the bus), its right half from the
# centre outwards and its left half; a missing left half is the mirror image of the right.
# An item is {device split}: split 0 draws the device whole, n draws one finger of 1/n width.
proc mirror {items} { lmap item $items { lreplace $item 0 0 [partner [lindex $item 0]] } }
proc whole {args} { lmap name $args { list $name 0 } }

# M_RE and M_NEG of both outputs finger by finger, each M_NEG among its M_RE fingers and the two
# outputs alternating, so that both lie equally far from the bus.
proc pair {first second} {
  global device
  set n1 [lindex $device($first) 3]
  set n2 [lindex $device($second) 3]
  set total [expr {$n1 + $n2}]
  set at {}
  for {set j 0} {$j < $n2} {incr j} { lappend at [expr {round(($j + 0.5) * $total / $n2 - 0.5)}] }
  lmap k [lsearch -all [lrepeat $total x] x] { list [expr {$k in $at ? $second : $first}] 1 }
}
proc pairs {} {
  set one [pair L.MREIP L.MNGIP]
  set other [pair L.MREIN L.MNGIN]
  set items {{dummy_p 0}}
  foreach a $one b $other k [lsearch -all $one *] {
    lappend items {*}[expr {$k % 2 ? [list $b $a] : [list $a $b]}]
  }
  lappend items {dummy_p 0}
}

# The cross-coupled quad: every device as 2 ng half-width fingers, in a row that is its own
# mirror image about the centre, so the four share one centroid.
proc quad {} {
  global device
  set half {}
  for {set k 0} {$k < [lindex $device(L.MIA1) 3]} {incr k} {
    lappend half {*}[expr {$k % 2 ? {{L.MIA2 2} {L.MIB2 2} {L.MIA1 2} {L.MIB1 2}} : {{L.MIA1 2} {L.MIB1 2} {L.MIA2 2} {L.MIB2 2}}}]
  }
  lappend half {dummy_q 0}
  list $half $half
}

# The load and trim capacitors in four quadrants. ip and in fill the upper right quadrant and,
# point-reflected, the lower left one; qp and qn are their mirror image.
proc cap_array {} {
  global device
  set units {}
  foreach cap {CIP CT2IP CT1IP CT0IP} swap {0 1 0 1} {
    for {set k 0} {$k < [lindex $device(L.$cap) 3] / 2} {incr k} {
      set two [list [list L.$cap 0] [list L.[string map {IP IN} $cap] 0]]
      lappend units {*}[expr {$swap ? [lreverse $two] : $two}]
    }
  }
  set columns [expr {([llength $units] + 1) / 2}]
  set upper [lrange $units 0 [expr {$columns-1}]]
  set lower [lrange $units $columns end]
  while {[llength $lower] < $columns} { lappend lower {dummy_c 0} }
  list [list $upper [mirror $upper]] [list $lower [mirror $lower]] \
       [list [mirror $lower] $lower] [list [mirror $upper] $upper]
}

# The TIA input capacitors, their units crossed over two rows.
proc input_caps {} {
  global device
  set half [expr {[lindex $device(I.CINP) 3] / 2}]
  set first [concat [lrepeat $half {I.CINP 0}] [lrepeat $half {I.CINN 0}] {{I.CM 0}}]
  set second [concat [lrepeat $half {I.CINN 0}] [lrepeat $half {I.CINP 0}]]
  list [list cmim 0 $first] [list cmim 0 $second]
}

set rows [list \
  [list pmos 0 [whole I.MPA I.MPB I.MPC I.MPD I.MR2 I.MB4 I.MB1 I.MB0 L.MB0]] \
  [list pmos 0 [whole I.M4P I.M4N]] \
  [list pmos 0 [pairs]] \
  [list pmos 1 {*}[quad]] \
  {*}[lmap halves [cap_array] { list cmim 0 {*}$halves }] \
  [list nmos 0 [whole L.MS0IP L.MS1IP L.MS2IP L.MS0IN L.MS1IN L.MS2IN]] \
  [list nmos 0 [whole I.M1P I.M1N I.M3P I.M3N]] \
  [list nmos 0 [whole I.MAP I.MAN I.M5P I.M5N I.MAR I.M5D]] \
  [list nmos 0 [whole I.MT I.MB2 I.MB3 I.MR1 I.MND I.MNE]] \
  {*}[input_caps] \
  [list rppd 0 [whole L.RD I.RR I.RC L.RXA L.RIA1 L.RIA2 L.RREIP L.RREIN L.RNGIP L.RNGIN]] \
]

# CELLS AND TERMINALS
foreach row $rows {
  lassign $row kind centred right left
  if {$left eq ""} { set left [mirror $right] }
  foreach item [concat $right $left] {
    if {![info exists item_of($item)]} { set item_of($item) [make_item {*}$item] }
  }
}

# CHANNELS AND BUS
# Each row has a channel of Metal3 tracks below it (rppd rows one above too), a track for each
# net. Nets that reach more than one channel, and the ports, run on a Metal4 bus at the centre.
set channel_nets {}
set r 0
foreach row $rows {
  lassign $row kind centred right left
  if {$left eq ""} { set left [mirror $right] }
  set rows_items($r) [list $right $left]
  foreach item [concat $right $left] {
    foreach terminal [lindex $item_of($item) 1] {
      lassign $terminal x y net up
      dict lappend channel_nets $r.$up $net
    }
  }
  if {$kind in {pmos nmos}} { dict lappend channel_nets $r.0 [expr {$kind eq "pmos" ? "vdd" : "vss"}] }
  incr r
}
set reach {}
dict for {channel nets} $channel_nets {
  foreach net [lsort -unique $nets] { dict incr reach $net }
}
set shared {}
set sided {}
dict for {net count} $reach {
  if {$count < 2 && $net ni $ports} continue
  if {[partner_net $net] eq $net} { lappend shared $net } elseif {[canonical $net] eq $net} { lappend sided $net }
}
# The outputs and the trim bank nodes get an empty place beside them on the bus and in the
# channels, since their wiring capacitance moves the complex pole.
proc quiet {net} { regexp {^out_|^b[0-2][iq][pn]$} $net }
proc spaced {nets} {
  global pitch
  set at 0
  set places {}
  foreach net $nets previous [concat {{}} $nets] {
    if {$previous ne ""} { set at [expr {$at + $pitch * (1 + ([quiet $net] || [quiet $previous]))}] }
    lappend places $at
  }
  return $places
}
set shared [lsort $shared]
set places [spaced $shared]
set middle [expr {[lindex $places end] / 2.0}]
foreach net $shared x $places { set bus($net) [expr {$x - $middle}] }
set sided [lsort $sided]
set places [spaced [concat [lindex $shared end] $sided]]
foreach net $sided x [lrange $places 1 end] {
  set bus($net) [expr {$bus([lindex $shared end]) + $x}]
  set bus([partner_net $net]) [expr {-$bus($net)}]
}
set bus_half [expr {$bus([lindex $shared end]) + [lindex $places end] + 2.5}]

# PLACEMENT ACROSS
# The left half is placed flipped, so that it is the exact mirror image of the right.
set rows_count [llength $rows]
for {set r 0} {$r < $rows_count} {incr r} {
  lassign [lindex $rows $r] kind centred
  lassign $rows_items($r) right left
  set start [expr {$centred ? 0.5 : $bus_half}]
  set placed($r) {}
  foreach items [list $right $left] sign {1 -1} {
    set cursor $start
    foreach item $items {
      lassign [lindex $item_of($item) 3] el er
      set x [expr {$cursor - $el}]
      set cursor [expr {$x + $er + $gap}]
      lappend placed($r) [list $item [expr {$sign * $x}] [expr {$sign < 0}]]
    }
    set edge($r,$sign) [expr {$sign * ($cursor - $gap)}]
  }
}

# TRACKS
# A net and its mirror partner share a track where they do not overlap.
proc absolute {x X flip} { expr {$flip ? $X - $x : $X + $x} }
for {set r 0} {$r < $rows_count} {incr r} {
  set span {}
  foreach placement $placed($r) {
    lassign $placement item X flip
    foreach terminal [lindex $item_of($item) 1] {
      lassign $terminal x y net up
      dict lappend span $r.$up $net [absolute $x $X $flip]
    }
  }
  if {[lindex $rows $r 0] in {pmos nmos}} {
    set tie [expr {[lindex $rows $r 0] eq "pmos" ? "vdd" : "vss"}]
    set tie_x($r) [list [expr {$edge($r,-1) - 0.8}] [expr {$edge($r,1) + 0.8}]]
    foreach x $tie_x($r) { dict lappend span $r.0 $tie $x }
  }
  dict for {channel pairs} $span {
    set range {}
    foreach {net x} $pairs {
      if {[info exists bus($net)]} { lappend x $bus($net) }
      foreach value $x {
        if {![dict exists $range $net]} { dict set range $net [list $value $value] }
        lassign [dict get $range $net] low high
        dict set range $net [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
      }
    }
    set tracks($channel) {}
    dict for {net extent} $range {
      lassign $extent low high
      set found -1
      set k 0
      foreach track $tracks($channel) {
        if {[lindex $track 0] eq [canonical $net]} {
          set clear 1
          foreach {other olow ohigh} [lindex $track 1] {
            if {$low < $ohigh + 1.5 && $high > $olow - 1.5} { set clear 0 }
          }
          if {$clear} { set found $k; break }
        }
        incr k
      }
      if {$found < 0} {
        lappend tracks($channel) [list [canonical $net] {}]
        set found [expr {[llength $tracks($channel)] - 1}]
      }
      lset tracks($channel) $found 1 [concat [lindex $tracks($channel) $found 1] [list $net $low $high]]
      set track_of($channel,$net) $found
    }
    set track_places($channel) [spaced [lmap track $tracks($channel) {
      set nets [lmap {net low high} [lindex $track 1] { set net }]
      lindex [concat [lmap net $nets { expr {[quiet $net] ? $net : [continue]} }] $nets] 0
    }]]
  }
}

# PLACEMENT DOWN
set y 0
for {set r 0} {$r < $rows_count} {incr r} {
  set kind [lindex $rows $r 0]
  set top -1e9
  set bottom 1e9
  foreach placement $placed($r) {
    lassign [lindex $item_of([lindex $placement 0]) 3] el er et eb
    set top [expr {max($top, $et)}]
    set bottom [expr {min($bottom, $eb)}]
  }
  if {[info exists tracks($r.1)]} {
    set track_y($r.1) [expr {$y - 0.5}]
    set y [expr {$y - 0.5 - [lindex $track_places($r.1) end] - 0.8}]
  }
  if {$kind in {pmos nmos}} {
    set tap_y($r) [expr {$y - 0.5}]
    set y [expr {$y - 1.4}]
  }
  set row_y($r) [expr {$y - $top}]
  set row_bottom($r) [expr {$row_y($r) + $bottom}]
  set y [expr {$row_bottom($r) - 0.6 - 0.35}]
  set track_y($r.0) $y
  set y [expr {$y - [lindex $track_places($r.0) end] - 1.2}]
}
set block_bottom $y
proc track_at {channel k} {
  global track_y track_places
  expr {$track_y($channel) - [lindex $track_places($channel) $k]}
}

# DEVICES AND STRAPS
proc wire {spec X Y flip} {
  set kind [lindex $spec 0]
  if {[llength $spec] == 5} {
    lassign $spec layer x1 y1 x2 y2
    rect $layer [absolute $x1 $X $flip] [expr {$Y + $y1}] [absolute $x2 $X $flip] [expr {$Y + $y2}]
  } else {
    lassign $spec layer x y half
    if {$half eq ""} { set half 0.18 }
    set x [absolute $x $X $flip]
    if {$layer eq "stack"} { via {via4 via3 via2} $x [expr {$Y + $y}] 0.2 } else { via $layer $x [expr {$Y + $y}] $half }
  }
}
set bus_span {}
for {set r 0} {$r < $rows_count} {incr r} {
  foreach placement $placed($r) {
    lassign $placement item X flip
    lassign $item_of($item) cells terminals wires
    foreach pair $cells {
      lassign $pair cell dx
      getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent [snap [absolute $dx $X $flip]] [snap $row_y($r)]
    }
    foreach spec $wires { wire $spec $X $row_y($r) $flip }
    foreach terminal $terminals {
      lassign $terminal x y net up
      set x [absolute $x $X $flip]
      set ty [track_at $r.$up $track_of($r.$up,$net)]
      rect metal2 [expr {$x - $strap/2}] [expr {$row_y($r) + $y}] [expr {$x + $strap/2}] $ty
      via via2 $x $ty 0.15
    }
  }
  if {[info exists tap_y($r)]} {
    set tie [expr {[lindex $rows $r 0] eq "pmos" ? "vdd" : "vss"}]
    set type [expr {$tie eq "vdd" ? "nsubdiff" : "psubdiff"}]
    lassign $tie_x($r) x1 x2
    rect $type [expr {$x1 - 0.5}] [expr {$tap_y($r) - 0.35}] [expr {$x2 + 0.5}] [expr {$tap_y($r) + 0.35}]
    rect ${type}cont [expr {$x1 - 0.3}] [expr {$tap_y($r) - 0.15}] [expr {$x2 + 0.3}] [expr {$tap_y($r) + 0.15}]
    set ty [track_at $r.0 $track_of($r.0,$tie)]
    foreach x $tie_x($r) {
      via via1 $x $tap_y($r) 0.18
      rect metal2 [expr {$x - $strap/2}] $tap_y($r) [expr {$x + $strap/2}] $ty
      via via2 $x $ty 0.15
    }
  }
}

# TRACKS AND BUS
set block_top 2.0
foreach channel [array names tracks] {
  set k 0
  foreach track $tracks($channel) {
    set ty [track_at $channel $k]
    foreach {net low high} [lindex $track 1] {
      rect metal3 [expr {$low - 0.2}] [expr {$ty - 0.1}] [expr {$high + 0.2}] [expr {$ty + 0.1}]
      if {[info exists bus($net)]} {
        via via3 $bus($net) $ty 0.2
        dict lappend bus_span $net $ty
      }
    }
    incr k
  }
}
dict for {net levels} $bus_span {
  set high [expr {$net in $ports ? $block_top : [tcl::mathfunc::max {*}$levels]}]
  rect metal4 [expr {$bus($net) - 0.1}] [tcl::mathfunc::min {*}$levels] [expr {$bus($net) + 0.1}] $high
}

# WELL AND GUARD RING
set left [tcl::mathfunc::min {*}[lmap r [array names edge *,-1] { set edge($r) }]]
set right [tcl::mathfunc::max {*}[lmap r [array names edge *,1] { set edge($r) }]]
set pmos_rows [lsearch -all -index 0 $rows pmos]
set well_left [tcl::mathfunc::min {*}[lmap r $pmos_rows { set edge($r,-1) }]]
set well_right [tcl::mathfunc::max {*}[lmap r $pmos_rows { set edge($r,1) }]]
rect nwell [expr {$well_left - 2.5}] [expr {$tap_y(0) + 1.2}] [expr {$well_right + 2.5}] [expr {$row_bottom([lindex $pmos_rows end]) - 0.2}]
set ring [list [expr {$left - 5}] [expr {$block_bottom - 2}] [expr {$right + 5}] [expr {$block_top + 2}]]
lassign $ring x1 y1 x2 y2
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+1}] $x1 [expr {$y2-1}] $x2 $y2 $x1 $y1 [expr {$x1+1}] $y2 [expr {$x2-1}] $y1 $x2 $y2] {
  rect psubdiff $a $b $c $d
  rect psubdiffcont [expr {$a + 0.3}] [expr {$b + 0.3}] [expr {$c - 0.3}] [expr {$d - 0.3}]
}
rect metal4 [expr {$bus(vss) - 0.15}] $block_top [expr {$bus(vss) + 0.15}] [expr {$y2 - 0.5}]
via {via1 via2 via3} $bus(vss) [expr {$y2 - 0.5}] 0.2

# PORTS
set index 1
foreach net $ports {
  box values [snap [expr {$bus($net) - 0.1}]] [snap [expr {$block_top - 0.3}]] [snap [expr {$bus($net) + 0.1}]] [snap $block_top]
  label $net c metal4
  port make $index
  incr index
}

save baseband
gds write baseband.gds

# EXTBLOCK
# Magic leaves EXTBlock (111/0) out of its GDS, and without it an rppd is no resistor to the
# kit's rules: the rppd cells get their poly and body grown by 0.18 um on that layer.
exec python3 -c {
import klayout.db as db
layout = db.Layout()
layout.read("baseband.gds")
poly, body, block = layout.layer(5, 0), layout.layer(128, 0), layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        shapes = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(shapes.sized(180).merged())
layout.write("baseband.gds")
}
select top cell
puts "BLOCK [box values]"
quit -noprompt
