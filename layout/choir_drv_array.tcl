# Choir driver array layout

# unit devices: width and length in um, fingers
set in_w 6
set in_l 0.13
set in_ng 2
set cas_w 12
set cas_l 0.3
set cas_ng 4

# Slots from left to right, "-" a dummy. The order puts the centroid of every group on the centre
# slot, keeps each group's mean square distance from it within 4 % of the row's, and alternates
# I and Q but for one pair on either side.
set order {- ib qa ia qb ic qc ib qb ia qc qa ic qb ic qc ib qb - ib qb ia qa ib qa ic qc ia ib qb ia qa ib qc ic qb -}

# Gate buses from the centre line out; the n buses mirror the p buses below it
set buses {ia qa ib qb ic qc}

set out build/layout/choir_drv_array.gds
drc off
cellname rename (UNNAMED) choir_drv_array

# Paint in unit coordinates: xo shifts a unit to its slot, and s = -1 turns the lower half by 180 degrees.
proc rect {layer x1 y1 x2 y2} {
  global xo s
  set ax [expr {$xo + $s*$x1}]; set bx [expr {$xo + $s*$x2}]
  set ay [expr {$s*$y1}]; set by [expr {$s*$y2}]
  box values [format %.3fum [expr {min($ax,$bx)}]] [format %.3fum [expr {min($ay,$by)}]] \
      [format %.3fum [expr {max($ax,$bx)}]] [format %.3fum [expr {max($ay,$by)}]]
  paint $layer
}
proc via {x y} { rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }

# Derive the geometry
set in_f [expr {double($in_w)/$in_ng}]
set cas_f [expr {double($cas_w)/$cas_ng}]
set in_p [expr {$in_l + 0.38}]
set cas_p [expr {$cas_l + 0.38}]
set in_half [expr {$in_ng*$in_p/2}]
set cas_half [expr {$cas_ng*$cas_p/2}]
set riser [expr {$in_half + 0.55}]
set pitch [expr {ceil(10*max(2*$cas_half + 0.6, 2*$riser + 0.6))/10}]
set bus_w 0.3
set bus_gap 1.0
set bundle_top [expr {$bus_gap/2 + 6*($bus_w + $bus_gap) - $bus_gap}]
set vss_y [expr {$bundle_top + $bus_gap}]
set vss_w 0.8
set in_strap [expr {$vss_y + $vss_w + 0.1}]
set in_act [expr {$in_strap + 0.48}]
set mid_y [expr {$in_act + $in_f + 0.2}]
set cas_act [expr {$mid_y + 0.5}]
set cas_strap [expr {$cas_act + $cas_f + 0.18}]
set vcas_y [expr {$cas_strap + 0.45}]
set out_y [expr {$vcas_y + 0.9}]
set out_w 1.0
set top [expr {$out_y + $out_w}]
proc bus_y {group} {
  global buses bus_w bus_gap
  expr {$bus_gap/2 + [lsearch $buses $group]*($bus_w + $bus_gap) + $bus_w/2}
}

# Draw one half unit: tap, input device, cascode and the buses across its slot
proc half {dummy} {
  global pitch in_f cas_f in_l cas_l in_ng cas_ng in_p cas_p in_half cas_half riser bus_w bus_gap bundle_top
  global vss_y vss_w in_strap in_act mid_y cas_act cas_strap vcas_y out_y out_w top
  set e [expr {$pitch/2}]

  # buses
  for {set k 0} {$k < 6} {incr k} {
    set y [expr {$bus_gap/2 + $k*($bus_w + $bus_gap)}]
    rect m2 -$e $y $e [expr {$y + $bus_w}]
  }
  rect m2 -$e $vss_y $e [expr {$vss_y + $vss_w}]
  rect m2 -$e $vcas_y $e [expr {$vcas_y + 0.3}]
  rect m2 -$e $out_y $e $top

  # substrate tap under the source bar
  rect psd -0.45 $vss_y 0.45 [expr {$vss_y + 0.4}]
  rect psc -0.3 [expr {$vss_y + 0.12}] 0.3 [expr {$vss_y + 0.28}]
  rect m1 [expr {-$in_half - 0.08}] $vss_y [expr {$in_half + 0.08}] [expr {$vss_y + $vss_w}]
  rect via1 -0.3 [expr {$vss_y + 0.45}] 0.3 [expr {$vss_y + 0.65}]

  # input device
  set a $in_act; set b [expr {$in_act + $in_f}]
  rect ndiff [expr {-$in_half - 0.15}] $a [expr {$in_half + 0.15}] $b
  for {set j 0} {$j < $in_ng} {incr j} {
    set x [expr {-$in_half + ($j + 0.5)*$in_p}]
    rect poly [expr {$x - $in_l/2}] $in_strap [expr {$x + $in_l/2}] [expr {$b + 0.18}]
  }
  rect poly [expr {-$riser - 0.15}] $in_strap [expr {$in_half - $in_p/2 + $in_l/2}] [expr {$in_strap + 0.3}]
  rect pc [expr {-$riser - 0.08}] [expr {$in_strap + 0.07}] [expr {-$riser + 0.08}] [expr {$in_strap + 0.23}]
  for {set j 0} {$j <= $in_ng} {incr j} {
    set x [expr {-$in_half + $j*$in_p}]
    rect ndc [expr {$x - 0.08}] [expr {$a + 0.07}] [expr {$x + 0.08}] [expr {$b - 0.07}]
  }

  # cascode
  set a $cas_act; set b [expr {$cas_act + $cas_f}]
  rect ndiff [expr {-$cas_half - 0.15}] $a [expr {$cas_half + 0.15}] $b
  for {set j 0} {$j < $cas_ng} {incr j} {
    set x [expr {-$cas_half + ($j + 0.5)*$cas_p}]
    rect poly [expr {$x - $cas_l/2}] [expr {$a - 0.18}] [expr {$x + $cas_l/2}] [expr {$cas_strap + 0.3}]
  }
  rect poly [expr {-$cas_half - 0.15}] $cas_strap [expr {$cas_half + 0.15}] [expr {$cas_strap + 0.3}]
  for {set j 0} {$j <= $cas_ng} {incr j} {
    set x [expr {-$cas_half + $j*$cas_p}]
    rect ndc [expr {$x - 0.08}] [expr {$a + 0.07}] [expr {$x + 0.08}] [expr {$b - 0.07}]
    if {$j % 2 == 0} {
      rect pc [expr {$x - 0.08}] [expr {$cas_strap + 0.07}] [expr {$x + 0.08}] [expr {$cas_strap + 0.23}]
    }
  }

  # tie every terminal of a dummy to the source bar with one plate
  if {$dummy} {
    rect m1 [expr {-$e + 0.2}] $vss_y [expr {$e - 0.2}] [expr {$vcas_y + 0.3}]
    return
  }

  # sources down to the bar, drains up to the middle strap
  for {set j 0} {$j <= $in_ng} {incr j} {
    set x [expr {-$in_half + $j*$in_p}]
    if {$j % 2 == 0} {
      rect m1 [expr {$x - 0.08}] $vss_y [expr {$x + 0.08}] [expr {$in_act + $in_f - 0.02}]
    } else {
      rect m1 [expr {$x - 0.08}] [expr {$in_act + 0.02}] [expr {$x + 0.08}] [expr {$mid_y + 0.3}]
    }
  }
  rect m1 [expr {-$cas_half - 0.08}] $mid_y [expr {$cas_half + 0.08}] [expr {$mid_y + 0.3}]

  # gate riser across the whole bundle, so every unit has the same gate wire
  rect m1 [expr {-$riser - 0.15}] [expr {-$bundle_top - 0.05}] [expr {-$riser + 0.15}] [expr {$in_strap + 0.28}]

  # cascode sources down to the middle strap, gates up to vcas, drains up to the output
  for {set j 0} {$j <= $cas_ng} {incr j} {
    set x [expr {-$cas_half + $j*$cas_p}]
    if {$j % 2 == 0} {
      rect m1 [expr {$x - 0.08}] $mid_y [expr {$x + 0.08}] [expr {$cas_act + $cas_f - 0.02}]
      rect m1 [expr {$x - 0.15}] [expr {$cas_strap + 0.02}] [expr {$x + 0.15}] [expr {$vcas_y + 0.3}]
      via $x [expr {$vcas_y + 0.15}]
    } else {
      rect m1 [expr {$x - 0.08}] [expr {$cas_act + 0.02}] [expr {$x + 0.08}] $out_y
      rect m1 [expr {$x - 0.15}] $out_y [expr {$x + 0.15}] $top
      rect via1 [expr {$x - 0.1}] [expr {$out_y + 0.1}] [expr {$x + 0.1}] [expr {$top - 0.1}]
    }
  }
}

# Place the units and dummies, each as two halves
set slots [llength $order]
set centre [expr {($slots - 1)/2}]
for {set i 0} {$i < $slots} {incr i} {
  set group [lindex $order $i]
  set xo [expr {($i - $centre)*$pitch}]
  foreach s {1 -1} { half [expr {$group eq "-"}] }
  if {$group eq "-"} continue

  # connect the p riser to the p bus and the n riser to the n bus
  set s 1
  set y [bus_y $group]
  via -$riser $y
  via $riser [expr {-$y}]
}

# Join the vss and vcas buses of both halves with metal3 at the ends, and vss also at the centre
set s 1
set xo 0
set edge [expr {$centre*$pitch}]
proc strap {x y} {
  rect m3 [expr {$x - 0.2}] [expr {-$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  foreach v [list $y [expr {-$y}]] { rect via2 [expr {$x - 0.1}] [expr {$v - 0.1}] [expr {$x + 0.1}] [expr {$v + 0.1}] }
}
foreach x [list [expr {-$edge}] $edge] {
  strap [expr {$x + 0.6}] [expr {$vss_y + 0.4}]
  strap [expr {$x - 0.6}] [expr {$vcas_y + 0.15}]
}
strap 0 [expr {$vss_y + 0.4}]

# Label the ports on metal2 at the left end of each bus
set xo 0
proc port_label {name y} {
  global edge pitch
  set x [expr {-$edge - $pitch/2}]
  box values [format %.3fum $x] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.4}]] [format %.3fum [expr {$y + 0.1}]]
  label $name c metal2
  port make
}
port_label vss [expr {$vss_y + 0.4}]
port_label vcas [expr {$vcas_y + 0.15}]
port_label rfn [expr {$out_y + $out_w/2}]
port_label rfp [expr {-$out_y - $out_w/2}]
foreach group $buses {
  port_label ${group}_p [bus_y $group]
  port_label ${group}_n [expr {-[bus_y $group]}]
}

# Check with Magic's rules and write the GDS
select top cell
drc on
drc check
drc catchup
set errors 0
foreach {why where} [drc listall why] {
  incr errors [llength $where]
  puts "  $why at [lindex $where 0]"
}
puts [format "choir_drv_array: %d units, pitch %.2f um, %.2f x %.2f um, Magic DRC errors: %d" \
  [expr {$slots - 3}] $pitch [expr {$slots*$pitch}] [expr {2*$top}] $errors]
file mkdir [file dirname $out]
gds write $out
puts "choir_drv_array: wrote $out"
quit -noprompt
