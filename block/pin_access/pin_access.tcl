# ----------------------------------------------------------------------------------------------
# pin_access.tcl: router pin access of placed cells
# ----------------------------------------------------------------------------------------------

proc fail {message} {
  puts "pin_access.tcl: $message"
  exit 1
}

foreach name {PA_PLATFORM PA_LEFS PA_DEF PA_REPORT PA_LAYERS PA_ROUNDS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "environment variable $name not set"
  }
}
set platform $::env(PA_PLATFORM)
set rounds   $::env(PA_ROUNDS)

# ----------------------------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------------------------

read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $::env(PA_LEFS) {
  read_lef $lef
}
read_def $::env(PA_DEF)
source $platform/make_tracks.tcl
set_routing_layers -signal $::env(PA_LAYERS)

set block [ord::get_db_block]
set insts [$block getInsts]

# Every pin on a net
foreach inst $insts {
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    set type [$iterm getSigType]
    set supply [expr {$type eq "POWER" || $type eq "GROUND"}]
    if {$net eq "NULL"} {
      fail "pin [$inst getName]/[[$iterm getMTerm] getName] is on no net"
    }
    if {!$supply && [$net isSpecial]} {
      fail "signal pin [$inst getName]/[[$iterm getMTerm] getName] is on special net [$net getName]"
    }
  }
}

# ----------------------------------------------------------------------------------------------
# Classes of the router
# ----------------------------------------------------------------------------------------------

# The router computes access once per class of master, orientation and offset to the preferred
# tracks. The key below takes every routing layer up to the top one, so it is at least as fine.
set top_level [[[ord::get_db_tech] findLayer [lindex [split $::env(PA_LAYERS) -] 1]] getRoutingLevel]
set grids {}
foreach grid [$block getTrackGrids] {
  set layer [$grid getTechLayer]
  if {[$layer getRoutingLevel] < 1 || [$layer getRoutingLevel] > $top_level} {
    continue
  }
  if {[$layer getDirection] eq "HORIZONTAL"} {
    lappend grids y [lindex [$grid getGridPatternY 0] 0] [lindex [$grid getGridPatternY 0] 2]
  } else {
    lappend grids x [lindex [$grid getGridPatternX 0] 0] [lindex [$grid getGridPatternX 0] 2]
  }
}

proc class_key {inst} {
  lassign [$inst getOrigin] x y
  set key [list [[$inst getMaster] getName] [$inst getOrient]]
  foreach {axis origin step} $::grids {
    set coordinate [expr {$axis eq "x" ? $x : $y}]
    lappend key [expr {($coordinate - $origin) % $step}]
  }
  return $key
}

set members [dict create]
foreach inst $insts {
  dict lappend members [class_key $inst] $inst
}

# ----------------------------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------------------------

# A pin without access point stops pin_access with DRT-0073, one pin per class. Each named pin
# is taken off its net in the whole class. The classes that passed are parked off their nets,
# so that the next round repeats only the named ones. Once a round is clean, the parked pins go
# back on their nets for a last full run, and the report holds every pin without access.
#
# The logger prints a message 1000 times at most. The count is reset before each round, and
# after a round that reached it no class is parked, as a failing class may have gone unnamed.
proc signal_iterms {inst} {
  set found {}
  foreach iterm [$inst getITerms] {
    set type [$iterm getSigType]
    if {$type ne "POWER" && $type ne "GROUND" && [$iterm getNet] ne "NULL"} {
      lappend found $iterm
    }
  }
  return $found
}

set missing {}
set parked {}
set runs 0
set clean 0
for {set round 1} {$round <= $rounds} {incr round} {
  set log ""
  incr runs
  unsuppress_message DRT 73
  if {![catch {tee -variable log {pin_access -verbose 1}} message]} {
    set clean 1
    break
  }

  set named [regexp -all -inline {No access point for (\S+) \(\S+\)\.} $log]
  if {$named eq ""} {
    fail "pin_access failed without naming a pin: $message"
  }
  set failing [dict create]
  foreach {line name} $named {
    set cut [string last / $name]
    set inst [$block findInst [string range $name 0 [expr {$cut - 1}]]]
    set pin [string range $name [expr {$cut + 1}] end]
    if {$inst eq "NULL"} {
      fail "pin_access named an unknown instance in $name"
    }
    lappend missing $round [$inst getName] $pin
    set key [class_key $inst]
    dict set failing $key 1
    foreach member [dict get $members $key] {
      [$member findITerm $pin] disconnect
    }
  }

  if {[regexp {DRT-0073\] message limit} $log]} {
    continue
  }
  dict for {key group} $members {
    if {[dict exists $failing $key]} {
      continue
    }
    foreach inst $group {
      foreach iterm [signal_iterms $inst] {
        lappend parked $iterm [$iterm getNet]
        $iterm disconnect
      }
    }
  }
}

# Last full run
if {$clean && $parked ne ""} {
  foreach {iterm net} $parked {
    $iterm connect $net
  }
  incr runs
  if {[catch {pin_access -verbose 1} message]} {
    fail "pin_access failed once the parked pins were back on their nets: $message"
  }
}

# ----------------------------------------------------------------------------------------------
# Access points per pin
# ----------------------------------------------------------------------------------------------

# Tcl sees the access points of the block but not the class each belongs to. Each pass clears
# one class index of every master, and the points that vanish are that class's.
proc owners {block} {
  set count [dict create]
  foreach point [$block getAccessPoints] {
    if {[dict exists $::owner $point]} {
      dict incr count [dict get $::owner $point]
    }
  }
  return $count
}

set preferred [dict create]
set counts [dict create]
if {$clean} {
  set owner [dict create]
  foreach point [$block getAccessPoints] {
    set mpin [$point getMPin]
    if {$mpin eq "NULL"} {
      continue
    }
    dict set owner $point [list [[[$mpin getMTerm] getMaster] getName] [[$mpin getMTerm] getName]]
  }

  set classes [dict create]
  set indexed [dict create]
  foreach inst $insts {
    set master [[$inst getMaster] getName]
    dict set classes [$inst getPinAccessIdx] $master 1
    dict lappend indexed [$inst getPinAccessIdx] $inst
    foreach iterm [$inst getITerms] {
      dict set preferred [$inst getName] [[$iterm getMTerm] getName] \
        [llength [$iterm getPrefAccessPoints]]
    }
  }

  set before [owners $block]
  foreach index [lsort -integer [dict keys $classes]] {
    if {$index < 0} {
      continue
    }
    foreach master [dict keys [dict get $classes $index]] {
      [[ord::get_db] findMaster $master] clearPinAccess $index
    }
    set after [owners $block]

    # The points chosen for the class's pins must have gone with it
    foreach inst [dict get $indexed $index] {
      foreach iterm [$inst getITerms] {
        if {[llength [$iterm getPrefAccessPoints]]} {
          fail "access points of [$inst getName] outlive the clearing of class $index"
        }
      }
    }

    dict for {key total} $before {
      set left [expr {[dict exists $after $key] ? [dict get $after $key] : 0}]
      dict set counts [lindex $key 0] $index [lindex $key 1] [expr {$total - $left}]
    }
    set before $after
  }
}

# ----------------------------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------------------------

set report [open $::env(PA_REPORT) w]
puts $report "# pin_access.tcl: access points of every instance pin"
foreach {round inst pin} $missing {
  puts $report "missing $round $inst $pin"
}
puts $report "runs $runs clean $clean"

set pins 0
foreach inst $insts {
  set name [$inst getName]
  set master [[$inst getMaster] getName]
  set index [$inst getPinAccessIdx]
  foreach iterm [$inst getITerms] {
    set pin [[$iterm getMTerm] getName]
    set type [$iterm getSigType]
    if {$type eq "POWER" || $type eq "GROUND"} {
      puts $report "supply $name $master $pin [[$iterm getNet] getName]"
      continue
    }
    set points 0
    set chosen 0
    if {$clean && [$iterm getNet] ne "NULL"} {
      if {[dict exists $counts $master $index $pin]} {
        set points [dict get $counts $master $index $pin]
      }
      set chosen [dict get $preferred $name $pin]
    }
    puts $report "pin $name $master [$inst getOrient] $pin $points $chosen"
    incr pins
  }
}
puts $report "end instances [llength $insts] pins $pins"
close $report
