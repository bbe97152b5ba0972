# Verdict, summary and kit-only netlist of the probe block, plain Tcl so that the tests can run it without a design

# Counts the entries of a detailed_route -output_drc report. The router writes an empty file
# when it ends clean, so a missing file means that routing never finished.
proc drc_report_count {path} {
  if {![file isfile $path]} {
    error "no detailed-routing report at $path"
  }
  set stream [open $path]
  set lines [split [read $stream] "\n"]
  close $stream
  if {[lindex $lines end] eq ""} {
    set lines [lrange $lines 0 end-1]
  }

  set patterns [list \
    {^violation type: \S} \
    {^\tsrcs:} \
    {^\tbbox = \(-?[0-9.]+, -?[0-9.]+\) - \(-?[0-9.]+, -?[0-9.]+\) on Layer \S+$}]
  set count 0
  set step 0
  set number 0
  foreach line $lines {
    incr number
    if {![regexp [lindex $patterns $step] $line]} {
      error "$path line $number is not part of a violation entry: $line"
    }
    set step [expr {($step + 1) % 3}]
    if {$step == 0} {
      incr count
    }
  }
  if {$step != 0} {
    error "$path ends inside a violation entry"
  }
  return $count
}

# The router prints its total after every iteration and once more when it is done, so the last
# figure is the final one.
proc drt_wire_length {log} {
  set length ""
  foreach line [split $log "\n"] {
    if {![string match "Total wire length =*" $line]} {
      continue
    }
    if {![regexp {^Total wire length = ([0-9]+(?:\.[0-9]+)?) um\.$} $line -> length]} {
      error "the router's log has a garbled wire length: $line"
    }
  }
  if {$length eq ""} {
    error "the router's log gives no total wire length"
  }
  return $length
}

# Violations at the end of each detailed-routing iteration, in order. The router numbers its iterations
# from 0 and logs the ones that it skips. Every iteration that starts must print exactly one count before
# the next one starts or is skipped.
proc drt_iteration_violations {log} {
  set counts {}
  set due 0
  set open 0
  foreach line [split $log "\n"] {
    if {[string match {\[INFO DRT-0195\]*} $line]} {
      if {![regexp {^\[INFO DRT-0195\] Start ([0-9]+)(?:st|nd|rd|th) [a-z ]+ iteration\.$} $line -> number]} {
        error "the router's log has a garbled iteration start: $line"
      }
    } elseif {[string match {\[INFO DRT-0200\]*} $line]} {
      if {![regexp {^\[INFO DRT-0200\] Skipping iteration ([0-9]+)$} $line -> number]} {
        error "the router's log has a garbled skipped iteration: $line"
      }
    } elseif {[string match "*Number of violations*" $line]} {
      if {![regexp {^\[INFO DRT-0199\]   Number of violations = ([0-9]+)\.$} $line -> count]} {
        error "the router's log has a garbled violation count: $line"
      }
      if {!$open} {
        error "the router's log gives a violation count outside an iteration: $line"
      }
      lappend counts $count
      set open 0
      continue
    } else {
      continue
    }

    # an iteration starts or is skipped
    if {$open} {
      error "iteration [expr {$due - 1}] of the router's log gives no violation count"
    }
    if {$number != $due} {
      error "the router's log names iteration $number where $due was due"
    }
    incr due
    set open [string match {*DRT-0195*} $line]
  }
  if {$open} {
    error "iteration [expr {$due - 1}] of the router's log gives no violation count"
  }
  if {![llength $counts]} {
    error "the router's log shows no detailed-routing iteration"
  }
  return $counts
}

# The router's own count, its report and its last iteration must agree, and all must be zero.
proc routing_verdict {router_count report_count last_iteration} {
  foreach {name value} [list "router" $router_count "report" $report_count "last iteration" $last_iteration] {
    if {![string is entier -strict $value] || $value < 0} {
      error "the $name gives no violation count: '$value'"
    }
  }
  if {$router_count != $report_count} {
    error "the router counts $router_count violations and its report $report_count"
  }
  if {$router_count != $last_iteration} {
    error "the router counts $router_count violations and its last iteration $last_iteration"
  }
  if {$router_count > 0} {
    error "$router_count detailed-routing violations remain (limit 0)"
  }
  return $router_count
}

proc json_string {text} {
  set escaped [string map {\\ \\\\ \" \\\" \n \\n \r \\r \t \\t} $text]
  regsub -all {[\x00-\x1f]} $escaped {} escaped
  return "\"$escaped\""
}

# values are JSON text already
proc json_array {values} {
  return "\[[join $values ", "]\]"
}

# pairs is a flat list of keys and values that are JSON text already
proc json_object {pairs {indent ""}} {
  set inner "$indent  "
  set fields {}
  foreach {key value} $pairs {
    lappend fields "$inner[json_string $key]: $value"
  }
  if {![llength $fields]} {
    return "{}"
  }
  return "\{\n[join $fields ",\n"]\n$indent\}"
}

# Kit-only netlist of the probe: each kawa_fa_1 becomes two sg13g2_xor2_1 and a sg13g2_mux2_1
# (P = A ^ B, S = P ^ CI, CO = P ? CI : A), and each kawa_xor2tg_1 an sg13g2_xor2_1.
# Every other line is kept as it is, so the flops, buffers and inverters stay the same.
proc kit_netlist {text} {
  set pins [dict create kawa_fa_1 {A B CI S CO} kawa_xor2tg_1 {A B Y}]
  set lines {}
  set replaced 0
  set number 0
  foreach line [split $text "\n"] {
    incr number
    if {![regexp {^\s*kawa_} $line]} {
      lappend lines $line
      continue
    }
    if {![regexp {^(\s*)(\w+)\s+(\w+)\s*\((.*)\);\s*$} $line -> indent cell name ports]
        || ![dict exists $pins $cell]} {
      error "netlist line $number is not an instance of kawa_fa_1 or kawa_xor2tg_1: $line"
    }

    # connections by pin
    set nets [dict create]
    set matches [regexp -all -inline {\.(\w+)\(\s*([^()]*?)\s*\)} $ports]
    foreach {-> pin net} $matches {
      dict set nets $pin $net
    }
    regsub -all {\.\w+\([^()]*\)} $ports {} rest
    if {[string trim [string map {, ""} $rest]] ne "" || [llength $matches] != 3 * [dict size $nets]
        || [lsort [dict keys $nets]] ne [lsort [dict get $pins $cell]]} {
      error "netlist line $number does not connect exactly the pins [dict get $pins $cell] of $cell: $line"
    }

    if {$cell eq "kawa_xor2tg_1"} {
      set a [dict get $nets A]
      set b [dict get $nets B]
      lappend lines "${indent}sg13g2_xor2_1 $name (.A($a), .B($b), .X([dict get $nets Y]));"
    } else {
      set p ${name}_p
      if {[regexp "\\m$p\\M" $text]} {
        error "netlist line $number: the kit netlist needs the name $p, which is taken"
      }
      set a [dict get $nets A]
      set ci [dict get $nets CI]
      lappend lines "${indent}wire $p;" \
        "${indent}sg13g2_xor2_1 ${p}_xor (.A($a), .B([dict get $nets B]), .X($p));" \
        "${indent}sg13g2_xor2_1 ${name}_s_xor (.A($p), .B($ci), .X([dict get $nets S]));" \
        "${indent}sg13g2_mux2_1 ${name}_co_mux (.A0($a), .A1($ci), .S($p), .X([dict get $nets CO]));"
    }
    incr replaced
  }
  if {!$replaced} {
    error "the netlist has no instance of our cells"
  }
  return [join $lines "\n"]
}
