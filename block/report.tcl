# ----------------------------------------------------------------------------------------------
# report.tcl: cells, areas and row ends of a block
# ----------------------------------------------------------------------------------------------

proc fail {message} {
  puts "report.tcl: $message"
  exit 1
}

foreach name {REPORT_ODB REPORT_JSON} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "environment variable $name not set"
  }
}
set end_master zu_end

# ----------------------------------------------------------------------------------------------
# Database
# ----------------------------------------------------------------------------------------------

if {![file readable $::env(REPORT_ODB)]} {
  fail "database $::env(REPORT_ODB) not readable"
}
if {[catch {read_db $::env(REPORT_ODB)} message]} {
  fail "database $::env(REPORT_ODB) unreadable: $message"
}
set block [ord::get_db_block]
if {$block eq "NULL" || $block eq ""} {
  fail "database $::env(REPORT_ODB) holds no block"
}
set dbu [$block getDbUnitsPerMicron]

proc area_um2 {dx dy} {
  return [format %.6f [expr {double($dx) * $dy / $::dbu / $::dbu}]]
}

proc rect_json {rect} {
  set box [list [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]]
  set area [area_um2 [$rect dx] [$rect dy]]
  return "\{\"box\": \[[join $box {, }]\], \"area_um2\": $area\}"
}

# ----------------------------------------------------------------------------------------------
# Masters
# ----------------------------------------------------------------------------------------------

set masters [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr masters [$master getName]
  set master_of([$master getName]) $master
}

# ----------------------------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------------------------

# Instances are sorted by their left edge once, and each row takes those on its y and inside
# its x extent.
set placed {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![$master isCore]} {
    continue
  }
  set box [$inst getBBox]
  lappend placed [list [$box xMin] [$box xMax] [$box yMin] [$master getName] [$master getType]]
}
set placed [lsort -integer -index 0 $placed]

set rows {}
set in_rows 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set x_min [$box xMin]
  set x_max [$box xMax]
  set y     [$box yMin]
  set ends  {}
  set first ""
  set last  ""
  set cells 0
  foreach entry $placed {
    lassign $entry left right bottom name type
    if {$bottom != $y || $left < $x_min || $right > $x_max} {
      continue
    }
    incr in_rows
    if {$name eq $end_master} {
      lappend ends $left
    }
    if {$type eq "CORE_SPACER"} {
      continue
    }
    incr cells
    if {$first eq ""} {
      set first [list $name $left $right]
    }
    if {$last eq "" || $right >= [lindex $last 2]} {
      set last [list $name $left $right]
    }
  }

  set text "\{\"name\": \"[$row getName]\", \"y\": $y, \"x_min\": $x_min, \"x_max\": $x_max,"
  append text " \"ends\": \[[join $ends {, }]\], \"cells\": $cells"
  foreach {key cell} [list first $first last $last] {
    if {$cell eq ""} {
      append text ", \"$key\": null"
    } else {
      lassign $cell name left right
      append text ", \"$key\": \{\"master\": \"$name\", \"x_min\": $left, \"x_max\": $right\}"
    }
  }
  lappend rows "$text\}"
}

# ----------------------------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------------------------

set lines {}
foreach name [lsort [dict keys $masters]] {
  set master $master_of($name)
  set count  [dict get $masters $name]
  set width  [$master getWidth]
  set height [$master getHeight]
  set area   [area_um2 [expr {$count * $width}] $height]
  lappend lines "    \"$name\": \{\"type\": \"[$master getType]\", \"width\": $width,\
    \"height\": $height, \"count\": $count, \"area_um2\": $area\}"
}

if {[catch {open $::env(REPORT_JSON) w} out]} {
  fail "cannot write $::env(REPORT_JSON): $out"
}
puts $out "\{"
puts $out "  \"generator\": \"block/report.tcl\","
puts $out "  \"odb\": \"[file normalize $::env(REPORT_ODB)]\","
puts $out "  \"dbu_per_micron\": $dbu,"
puts $out "  \"end_master\": \"$end_master\","
puts $out "  \"die\": [rect_json [$block getDieArea]],"
puts $out "  \"core\": [rect_json [$block getCoreArea]],"
puts $out "  \"instances\": [llength [$block getInsts]],"
puts $out "  \"outside_rows\": [expr {[llength $placed] - $in_rows}],"
puts $out "  \"masters\": \{"
puts $out [join $lines ",\n"]
puts $out "  \},"
puts $out "  \"rows\": \["
puts $out "    [join $rows ",\n    "]"
puts $out "  \]"
puts $out "\}"
close $out
