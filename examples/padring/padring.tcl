# Run from the project's root: openroad -exit examples/padring/padring.tcl
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set results [expr {[info exists ::env(RESULTS_DIR)] ? $::env(RESULTS_DIR) : "build/padring"}]
set sfcells_lef [expr {[info exists ::env(SFCELLS_LEF)] ? $::env(SFCELLS_LEF) : "lef"}]
file mkdir $results

set pad_length 180.0
set pad_pitch 80.0
# rows start on a 3.78 grid from the die origin, so the ring is moved in until the
# pads' inner edge lies on a row boundary (181.44, row 48) and each cell covers six rows
set ring 1.44
set inner [expr {$ring + $pad_length}]
set cell_height 22.68
# the core spans whole sites and rows, so the north and east rows line up like the south and west ones;
# it is 1.2 mm wide, so the Y route from cell_w1 across to core_far runs more than 1 mm along the rows
set die_width [expr {2 * $inner + 2500 * 0.48}]
set die_height [expr {2 * $inner + 148 * 3.78}]

# LIBRARIES
# sfcells has no Liberty yet, so only the kit's cells are read with timing
read_liberty $kit/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $kit/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
read_lef $kit/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_lef $kit/sg13g2_io/lef/sg13g2_io.lef
foreach lef [lsort [glob $sfcells_lef/sf_*.lef]] {
  read_lef $lef
}
read_verilog examples/padring/padring.v
link_design padring

# FLOORPLAN
# the core area starts at the pads' inner edge, and the rows under each sfcells cell are cut once it is placed
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $inner $inner [expr {$die_width - $inner}] [expr {$die_height - $inner}]]
source $platform/make_tracks.tcl

# PADS AND SFCELLS
proc place_slot {pad cell side slot orient_pad orient_cell} {
  global ring inner pad_length pad_pitch cell_height die_width die_height
  set along [expr {$inner + $slot * $pad_pitch}]
  switch $side {
    south {
      set pad_xy [list $along $ring]
      set cell_xy [list $along $inner]
    }
    west {
      set pad_xy [list $ring $along]
      set cell_xy [list $inner $along]
    }
    north {
      set pad_xy [list $along [expr {$die_height - $ring - $pad_length}]]
      set cell_xy [list $along [expr {$die_height - $inner - $cell_height}]]
    }
    east {
      set pad_xy [list [expr {$die_width - $ring - $pad_length}] $along]
      set cell_xy [list [expr {$die_width - $inner - $cell_height}] $along]
    }
  }
  place_inst -name $pad -location $pad_xy -orientation $orient_pad -status FIRM
  if {$cell == ""} {
    return
  }
  place_inst -name $cell -location $cell_xy -orientation $orient_cell -status FIRM

  # only IOPadIn puts its p2c under the pad-side A
  if {[[[[ord::get_db_block] findInst $pad] getMaster] getName] == "sg13g2_IOPadIn"} {
    lappend ::abutted $pad $cell
  }
}

set abutted {}

place_slot pad_s0 cell_s0 south 0 R0 R0
place_slot pad_s1 cell_s1 south 1 R0 MY
place_slot pad_s2 cell_s2 south 2 R0 R0
place_slot pad_s3 cell_s3 south 3 R0 R0
place_slot pad_s4 cell_s4 south 4 R0 MY
place_slot pad_s5 ""      south 5 R0 R0
place_slot pad_w1 cell_w1 west 1 R270 R270
place_slot pad_w2 cell_w2 west 2 R270 MXR90
place_slot pad_w3 cell_w3 west 3 R270 R270
place_slot pad_n1 cell_n1 north 1 R180 R180
place_slot pad_n2 cell_n2 north 2 R180 MX
place_slot pad_e1 cell_e1 east 1 R90 R90
place_slot pad_e2 cell_e2 east 2 R90 MYR90
place_io_terminals {pad_*/pad}
cut_rows

# PAD-SIDE PINS BY ABUTMENT
proc metal2_boxes {iterm} {
  set boxes {}
  foreach shape [[[ord::get_db_block] findITerm $iterm] getGeometries] {
    lassign $shape layer rect
    if {[$layer getName] == "Metal2"} {
      lappend boxes [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
    }
  }
  return $boxes
}

# one piece of metal: the boxes overlap or share an edge of some length
proc touching {a b} {
  lassign $a ax0 ay0 ax1 ay1
  lassign $b bx0 by0 bx1 by1
  set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
  set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
  return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

foreach {pad cell} $abutted {
  set met 0
  foreach p2c [metal2_boxes $pad/p2c] {
    foreach a [metal2_boxes $cell/A] {
      set met [expr {$met || [touching $p2c $a]}]
    }
  }
  if {!$met} {
    error "A of $cell misses p2c of $pad"
  }
  puts "sfcells: A of $cell meets p2c of $pad"
}

# POWER
add_global_connection -net VDD -pin_pattern {^(VDD|vdd)$} -power
add_global_connection -net VSS -pin_pattern {^(VSS|vss)$} -ground
add_global_connection -net IOVDD -pin_pattern {^iovdd$} -power
add_global_connection -net IOVSS -pin_pattern {^iovss$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# straps at the pad pitch, so every cell of a row gets one VSS and one VDD strap and none lands on a cell boundary
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch $pad_pitch -offset 18.9
add_pdn_stripe -grid core -layer TopMetal2 -width 2.2 -pitch $pad_pitch -offset 18.9
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}

# bands along the row take vias from the straps that cross them: TopMetal1 on the south
# and north sides, TopMetal2 on the east and west sides
set sfcells $::env(SFCELLS_CELLS)
define_pdn_grid -name bands_ns -macro -cells $sfcells -orient {R0 MY R180 MX}
add_pdn_connect -grid bands_ns -layers {Metal3 TopMetal1}
define_pdn_grid -name bands_ew -macro -cells $sfcells -orient {R90 R270 MXR90 MYR90}
add_pdn_connect -grid bands_ew -layers {Metal3 TopMetal2}
pdngen -failed_via_report $results/pdn_failed_vias.rpt

# every cell must take at least one via from each supply onto its bands
proc band_vias {inst net} {
  set box [$inst getBBox]
  set count 0
  foreach swire [[[ord::get_db_block] findNet $net] getSWires] {
    foreach sbox [$swire getWires] {
      if {![$sbox isVia]} {
        continue
      }
      set via [$sbox getBlockVia]
      if {$via == "NULL"} {
        set via [$sbox getTechVia]
      }
      set x [expr {([$sbox xMin] + [$sbox xMax]) / 2}]
      set y [expr {([$sbox yMin] + [$sbox yMax]) / 2}]
      if {[[$via getBottomLayer] getName] == "Metal3"
          && $x > [$box xMin] && $x < [$box xMax] && $y > [$box yMin] && $y < [$box yMax]} {
        incr count
      }
    }
  }
  return $count
}

foreach inst [[ord::get_db_block] getInsts] {
  if {[lsearch $sfcells [[$inst getMaster] getName]] < 0} {
    continue
  }
  foreach net {VDD VSS} {
    set count [band_vias $inst $net]
    if {$count == 0} {
      error "[$inst getName] takes no $net via on its band"
    }
    puts "sfcells: [$inst getName] takes $count $net vias on its band"
  }
}

# CORE CELLS
# the global placer diverges (GPL-0305) on seven cells in a core this large, so each starts
# beside the pins it serves and the detailed placer puts it on a legal site
foreach {inst x y} {
  core_rx   222 206
  core_nand 300 206
  core_nor  230 270
  core_xor  230 330
  core_and  440 206
  core_four 600 600
  core_out  560 186
  core_far  1300 300
} {
  place_inst -name $inst -location [list $x $y] -status PLACED
}
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route -verbose

# ANTENNAS
# y_w1 runs more than 1 mm on Metal3 from cell_w1 to core_far, and only the drain area in our
# abstract keeps it within the ratio. It is checked before the repair, which would otherwise
# hide a missing area behind a jumper.
puts "sfcells: antenna check of y_w1 on its global route"
check_antennas -net y_w1 -report_file $results/antenna_y_w1.rpt
repair_antennas -jumper_only

detailed_route -output_drc $results/route_drc.rpt -or_seed 1 -verbose 1
puts "sfcells: antenna check of the routed block"
check_antennas -report_file $results/antenna.rpt

write_def $results/padring.def
puts "sfcells example: done"
