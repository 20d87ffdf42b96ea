# ----------------------------------------------------------------------------
# timing.tcl  routed slack, power and route check at one corner
# ----------------------------------------------------------------------------
set corner  $env(TIMING_CORNER)
set results $env(TIMING_RESULTS)
set work    $env(TIMING_WORK)

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# ---------------------------------------------------------------- design
read_liberty $env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- parasitics
# The flow's extraction rules are nominal. Capacitance is scaled by the
# spread of the kit's other rule sets (1.12 slow, 0.88 fast) to stand in for
# the worst and best RC.
set file [open $results/6_final.spef]
set spef [read $file]
close $file
if {![regsub {\*C_UNIT 1 PF} $spef "*C_UNIT $env(TIMING_CAP_SCALE) PF" spef]} {
    error "6_final.spef has no C_UNIT of 1 PF"
}
set file [open $work/$corner.spef w]
puts -nonewline $file $spef
close $file
read_spef $work/$corner.spef

# Clock tree dummy loads drive no net, so they have no parasitics to read.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
foreach line [split $annotation "\n"] {
    if {[regexp {^\s+(\S+)$} $line -> name]
        && [[[ord::get_db_block] findITerm $name] getNet] ne "NULL"} {
        error "net of $name has no parasitics"
    }
}

# ---------------------------------------------------------------- derate
# write_sdc merges equal cell and net derates into one line without a kind.
write_sdc -no_timestamp $work/$corner.sdc
set file [open $work/$corner.sdc]
set written [read $file]
close $file
set margins {}
foreach kind {cell_delay net_delay} {
    foreach side {early late} {
        set found 0
        foreach {-> options factor} [regexp -all -inline -line {^set_timing_derate((?: -\w+)*) ([0-9.]+)$} $written] {
            if {"-$side" in $options && "-clock" ni $options && "-data" ni $options
                && ("-$kind" in $options || ![regexp {delay|check} $options])} {
                lappend margins [expr {abs($factor - 1.0) * 100.0}]
                set found 1
            }
        }
        if {!$found} {
            error "no $side $kind derate in the session"
        }
    }
}

# ---------------------------------------------------------------- slack
foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no constrained $check path at the $corner corner"
    }
    figure ${check}_slack_${corner}_ns $slack
}
figure derate_${corner}_pct [tcl::mathfunc::min {*}$margins]
if {[llength [all_clocks]] != 1} {
    error "expected one clock, found [llength [all_clocks]]"
}
figure period_${corner}_ns [get_property [all_clocks] period]
report_checks -path_delay max -format full_clock_expanded -digits 3 > $work/${corner}_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $work/${corner}_hold.rpt

# ---------------------------------------------------------------- power
# The activity of every cell pin is read from the gate-level run of the
# routed netlist (flow/power_tb.sv), which dumps only the window of the
# whole-channel run's power average.
if {$corner eq "typ"} {
    sta::redirect_string_begin
    read_vcd -scope power_tb/dut $env(TIMING_VCD)
    set annotated [sta::redirect_string_end]
    puts $annotated
    if {![regexp {Annotated (\d+) pin activities} $annotated -> pins] || $pins == 0} {
        error "the dump annotated no pin activity"
    }
    set power [sta::redirect_string_begin]
    report_power -digits 6
    set power [sta::redirect_string_end]
    puts $power
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $power -> watts]} {
        error "report_power gave no total"
    }
    figure logic_power_mw [expr {$watts * 1e3}]

    set cells 0
    set gates 0
    foreach instance [[ord::get_db_block] getInsts] {
        set master [$instance getMaster]
        if {![$master isFiller] && [$master getType] ni {CORE_WELLTAP ENDCAP}} {
            incr cells
        }
        if {[$master getName] eq "sg13g2_lgcp_1"} {
            incr gates
        }
    }
    puts "cells = $cells"
    puts "clock_gates = $gates"
}

# ---------------------------------------------------------------- route
if {$corner eq "typ"} {
    drt::check_drc -output_file $work/final_drc.rpt
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "check_drc left no marker category"
    }
    set antennas [check_antennas]
    puts "route_violations = [expr {[$category getMarkerCount] + $antennas}]"
}
