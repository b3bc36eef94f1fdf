# outsar_sar on sky130hd
current_design outsar_sar

# clock
set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The slow Liberty is at 1.60 V and the supply goes down to 1.55 V, so every setup check keeps 10% of the
# period (6.25 ns) on top of 0.1 ns of jitter. A slack of zero here is a slack of 6.35 ns at 1.60 V.
set supply_margin [expr {0.1 * $clk_period}]
set_clock_uncertainty -setup [expr {0.1 + $supply_margin}] [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# clock gating check on CMPCLK = CLK & cmp_en
# OpenSTA infers gating checks only where the gated clock reaches a register, and CMPCLK reaches a port
# alone, so the check is set by hand as a data check on the gate: cmp_en (a falling-edge flop) must
# change after CLK falls there and settle before it rises. The gate is found by its inputs, one fed
# from CLK alone and one from the cmp_en flop. rst_n enters the same AND but changes only while cmp_en
# is low, so it gets no check.
set gating_margin 0.2
set gate_clock {}
set gate_enable {}
foreach cell [get_fanin -to [get_ports CMPCLK] -flat -only_cells] {
    set clock_pin {}
    set enable_pin {}
    foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
        set starts {}
        foreach start [get_fanin -to $pin -flat -startpoints_only] {
            lappend starts [get_full_name $start]
        }
        if {$starts eq "CLK"} {
            set clock_pin $pin
        } elseif {[llength $starts] == 1 && [string match "cmp_en*" [lindex $starts 0]]} {
            set enable_pin $pin
        }
    }
    if {$clock_pin ne "" && $enable_pin ne ""} {
        lappend gate_clock $clock_pin
        lappend gate_enable $enable_pin
    }
}
if {[llength $gate_clock] != 1} {
    error "no single gate takes CLK and cmp_en on the way to CMPCLK"
}
set_data_check -rise_from $gate_clock -to $gate_enable -setup $gating_margin
set_data_check -fall_from $gate_clock -to $gate_enable -hold $gating_margin
# Data checks default to the same edge, so setup moves to the next rising edge and hold to the launching
# fall. OpenSTA warns (STA-1551) that the enable pin is no endpoint while it reads these two lines, and
# applies them all the same.
set_multicycle_path 1 -setup -to $gate_enable
set_multicycle_path -1 -hold -to $gate_enable

# Register clock gates
# OpenSTA's inferred gating checks keep the CMPCLK gate's margin.
set_clock_gating_check -setup $gating_margin -hold $gating_margin

# Each gate is found from the registers' clock pins back through buffers and inverters, and its clock input
# is the one that leads back to CLK. The OR gates are timed by OpenSTA's inferred checks, and a kit
# integrated gate (dlclkp) would be timed by its own setup and hold. OpenSTA pairs the hold
# check of an OR gate with the CLK rise a cycle before the one that launches its enable (62 ns of slack), so
# a hold multicycle of -1 moves it to that rise. It infers nothing on the synchroniser's gate, whose enable
# comes from a register clocked through the gate itself, so that gate gets data checks: the enable must be
# steady while CLK is low, from the rise that launches it to the next fall. As for CMPCLK, the data checks
# take the same edge unless a setup multicycle of 1 moves them on.
proc outsar_back {pin} {
    for {set level 0} {$level < 8} {incr level} {
        set driver [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == output"]
        if {[llength $driver] != 1} {
            return {}
        }
        set cell [get_cells -of_objects $driver]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $inputs] != 1} {
            return $cell
        }
        set pin $inputs
    }
    return {}
}
proc outsar_from_clock {pin} {
    for {set level 0} {$level < 8} {incr level} {
        if {[llength [get_ports -quiet -of_objects [get_nets -quiet -of_objects $pin]]] > 0} {
            return 1
        }
        set driver [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin] -filter "direction == output"]
        if {[llength $driver] != 1} {
            return 0
        }
        set pin [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
        if {[llength $pin] != 1} {
            return 0
        }
    }
    return 0
}
set gate_names {}
foreach register_clock [all_registers -edge_triggered -clock_pins] {
    set cell [outsar_back $register_clock]
    if {$cell eq "" || [lsearch -exact $gate_names [get_full_name $cell]] >= 0
            || [llength [get_pins -quiet -of_objects $cell -filter "lib_pin_name == GCLK"]] > 0} {
        continue
    }
    lappend gate_names [get_full_name $cell]
    set clock_pins {}
    set enable_pins {}
    foreach input [get_pins -of_objects $cell -filter "direction == input"] {
        if {[outsar_from_clock $input]} {
            lappend clock_pins $input
        } else {
            lappend enable_pins $input
        }
    }
    if {[llength $clock_pins] != 1 || [llength $enable_pins] != 1} {
        error "the clock gate [get_full_name $cell] has no single clock and enable input"
    }
    set source [outsar_back $enable_pins]
    set self_gated 0
    if {$source ne ""} {
        foreach source_clock [get_pins -quiet -of_objects $source -filter "is_clock == 1"] {
            set behind [outsar_back $source_clock]
            if {$behind ne "" && [get_full_name $behind] eq [get_full_name $cell]} {
                set self_gated 1
            }
        }
    }
    if {$self_gated} {
        set_data_check -fall_from $clock_pins -to $enable_pins -setup $gating_margin
        set_data_check -rise_from $clock_pins -to $enable_pins -hold $gating_margin
        set_multicycle_path 1 -setup -to $enable_pins
    }
    set_multicycle_path -1 -hold -to $enable_pins
}

# drivers and loads
set data_inputs [get_ports {RST_N COMP_EN CAL CMPP CMPN}]
set dac_outputs [get_ports {DP[*] DPU DPQ DN[*] DNU}]
set code_outputs [get_ports {D[*] DF[*] VALID BUSY}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
# The DAC words, SMP and CMPCLK each drive one outsar_buf in the top, the stand-in for their output cell,
# and its power is in the analog share. Loading them with the DAC drivers' gates would count that power
# twice, so every output gets the stand-in's input alone (D, DF, VALID and BUSY leave the top directly and get
# the same). 1.60 fF is the charge over 1.8 V that a 0.1 ns step draws into its first inverter (W 0.42 and
# 0.84 um, L 0.15 um), both edges alike, in ngspice at tt and 27 C.
set buffer_input 0.0016
set_load $buffer_input [all_outputs]

# comparator loop
# CMPCLK rises with CLK, the comparator decides and its SR latch returns the decision on CMPP and CMPN,
# which falling-edge flops capture at the end of CMPCLK's high half. The output delay makes CMPCLK rise early
# enough for the slowest decision to end before that falling edge, and the input delays count the decision
# from CMPCLK at the port. Least: t_large_ns 2.33 ns at ff_cold; most: t_dec_ns 7.55 ns at ss_cold (cmp_speed
# bench on the extracted comparator of release 4, signoff sim at each corner).
set cmp_least 2.33
set cmp_most 7.55
set_output_delay -clock CLK -clock_fall -max $cmp_most [get_ports CMPCLK]
set_output_delay -clock CLK -clock_fall -min $cmp_least [get_ports CMPCLK]
set_input_delay -clock CLK -reference_pin [get_ports CMPCLK] -max $cmp_most [get_ports {CMPP CMPN}]
set_input_delay -clock CLK -reference_pin [get_ports CMPCLK] -min $cmp_least [get_ports {CMPP CMPN}]

# other inputs
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports {RST_N COMP_EN CAL}]
set_input_delay -clock CLK -min 0 [get_ports {RST_N COMP_EN CAL}]

# RST_N asserts asynchronously and its release reaches the flops only through the two-flop synchroniser
# (rst_n = sync & RST_N stays low until the synchroniser rises), so its own hold and removal checks are false.
set_false_path -hold -from [get_ports RST_N]

# outputs
# DAC words leave on the falling edge and must settle before the next comparison on the rising edge: the
# drivers and arrays take 22 ns (25 ns from the falling edge, less 3 ns for the logic), which leaves the
# logic 3 ns once the supply margin is taken.
set_output_delay -clock CLK -max 22.0 $dac_outputs
set_output_delay -clock CLK -min 0 $dac_outputs
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [get_ports SMP]
set_output_delay -clock CLK -min 0 [get_ports SMP]
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $code_outputs
set_output_delay -clock CLK -min 0 $code_outputs
