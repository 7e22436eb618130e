# CLOCKS
# The ring clocks are constrained at the shortest periods that their rows allow, T_ptat 10 ns
# and T_comp 2.0 ns, below the measured 16.3 and 2.35 ns at the fast corner. CLK runs at up
# to 10 MHz and is constrained at twice that rate.
create_clock -name CLK -period 50.0 [get_ports CLK]
create_clock -name PTAT_CLK -period 10.0 [get_ports PTAT_CLK]
create_clock -name COMP_CLK -period 2.0 [get_ports COMP_CLK]

set clk_clocks {CLK}
set ptat_clocks {PTAT_CLK}
set comp_clocks {COMP_CLK}
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# RIPPLE CLOCKS
# The clock tree builder fails on a generated clock at a divider's own output, so the ripple
# clocks are created only once the tree is built. Before that the ripple stages are unclocked.
if {$tree_built} {
  # The output counter's first stage gets a clock of its own behind the AND gate, because
  # OpenSTA would otherwise trace the divided clocks' latency through the synchroniser on the
  # gate's enable. It sits on the flop's pin, since one on the gate's output would remove the
  # gating check on the enable.
  create_generated_clock -name count_clock -combinational \
    -source [get_pins count_clock_gate/A] [get_pins count_first/CLK]
  lappend comp_clocks count_clock

  # Each toggle stage divides the clock at its CLK by two on Q_N, which clocks the stage above.
  foreach {prefix first ripple stages master} {
    count count_first count_ripple 16 count_clock
    period period_first period_ripple 11 PTAT_CLK
  } {
    for {set bit 0} {$bit < $stages} {incr bit} {
      if {$bit == 0} {
        set stage $first
      } else {
        set stage "${ripple}\\\[$bit\\\].${prefix}_stage"
      }
      create_generated_clock -name ${prefix}_$bit -divide_by 2 -invert \
        -source [get_pins $stage/CLK] -master_clock $master [get_pins $stage/Q_N]
      set master ${prefix}_$bit
      if {$prefix eq "count"} {
        lappend comp_clocks $master
      } else {
        lappend ptat_clocks $master
      }
    }
  }
}

# CLOCK GATES
# SYNC_ENABLE comes from the PTAT_CLK domain and gates COMP_CLK asynchronously by design. Its
# changes are placed a PTAT period away from both gate edges, where a runt clock cannot change
# the synchroniser, so the inferred gating check on the AND gate is dropped.
set_disable_inferred_clock_gating [get_cells sync_clock_gate]

# PORTS
# The rings and the bench drive the logic through sg13g2_buf_2, and every output carries 10 fF.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set inputs [get_ports {RST_N START NSEL}]
set_input_delay -clock CLK -max 10.0 $inputs
set_input_delay -clock CLK -min 0.0 $inputs
set_output_delay -clock CLK -max 10.0 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# START and NSEL are synchronised, so they are bounded by their input delay and have no hold
# check. RST_N may be released at any time: every flip-flop that it clears holds its reset
# value on D at the release, or is a synchroniser's first stage, or is the output counter's
# clear, which reaches only clear and unclocked flip-flops. It therefore has no recovery or
# removal check.
set_false_path -hold -from $inputs
set_false_path -from [get_ports RST_N]

# CROSSINGS
# The domains are asynchronous. Every crossing is bounded by one period of the capturing
# clock without latency and has no hold check. These are the synchronisers (SETTLED, EOC and
# the gate), the domain clears and the quasi-static long_count, count, overflow and gate_sync[1].
foreach {from to bound} [list \
  $clk_clocks $ptat_clocks 10.0 \
  $clk_clocks $comp_clocks 2.0 \
  $ptat_clocks $clk_clocks 50.0 \
  $ptat_clocks $comp_clocks 2.0 \
  $comp_clocks $clk_clocks 50.0] {
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to] $bound
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# PERIOD COUNTER CLEAR
# The period counter leaves its clear on the PTAT edge that opens the gate. Only its first stage
# sees a clock edge there, since every stage above is clocked by the one below, so the removal
# check stays on the first stage alone.
if {$tree_built} {
  set_false_path -hold -to [get_pins period_ripple*/RESET_B]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {$tree_built} {
  set_propagated_clock [all_clocks]
}
