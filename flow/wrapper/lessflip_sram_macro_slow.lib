/* lessflip_sram_macro: the timing view that stands in for the macro in the wrapper's flow
   (flow/wrapper/config.mk), beside the kit's slow (ss, 1.60 V, -40 C) Liberty.
   Written by hand: no characterisation of the macro exists. It holds the macro's pins and
   its interface as the project's own figures give it, and nothing else: no pin capacitance and
   no power (no run made those figures; the tool takes 0). Q's transition is written as 0
   for the same reason: an arc with no transition table stops the flow's resizer
   (docs/notes/wrapper-flow.md).

   - Q15..Q0: CLK rising to Q, 4.437 ns, rise and fall alike: read_access, clock edge to the
     last Q at VDD/2 with 10 fF on each Q, ss at 1.62 V, -40 C, on the whole drawn macro's
     extraction (the read bench, README Results and docs/notes/read-on-the-drawn-macro.md,
     attempt 5). The same figure in both views: no run gives the read at the fast
     corner. Q moves only in a read, after the sense enable (E0 + 2.08 ns at tt, the
     strike-exposed window record), so the figure read as the earliest change (the hold
     check on the wrapper's Q registers) is far from any register's hold time.
   - RST_N, CS, WE, A3..A0, D15..D0: the macro's input budget, which its sequencer was
     timed against (its flow's SDC): each input settles within 2.0 ns of the mean clock
     arrival at the sequencer's 29 registers and may change 0.3 ns after it. Here counted
     from the macro's CLK pin with that mean arrival, 1.142 ns at this corner (OpenSTA on the
     sequencer's routed netlist from its flow, with its SPEF, on the kit's
     sky130_fd_sc_hd__ss_n40C_1v60):
       setup = 5.0 ns period - 2.0 ns - 1.142 ns = 1.858 ns
       hold  = 1.142 ns + 0.3 ns = 1.442 ns
     For the 5 ns period only. The pin-to-sequencer wiring inside the macro is left out. */
library (lessflip_sram_macro_slow) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  nom_process : 1 ;
  nom_voltage : 1.60 ;
  nom_temperature : -40 ;

  cell (lessflip_sram_macro) {
    area : 39791.7 ;
    dont_touch : true ;
    dont_use : true ;
    interface_timing : true ;
    pin (CLK) {
      direction : input ;
      clock : true ;
    }
    pin (RST_N) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (CS) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (WE) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (A3) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (A2) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (A1) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (A0) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D15) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D14) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D13) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D12) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D11) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D10) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D9) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D8) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D7) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D6) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D5) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D4) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D3) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D2) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D1) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (D0) {
      direction : input ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) { values ("1.858") ; }
        fall_constraint (scalar) { values ("1.858") ; }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) { values ("1.442") ; }
        fall_constraint (scalar) { values ("1.442") ; }
      }
    }
    pin (Q15) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q14) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q13) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q12) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q11) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q10) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q9) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q8) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q7) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q6) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q5) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q4) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q3) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q2) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q1) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
    pin (Q0) {
      direction : output ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (scalar) { values ("4.437") ; }
        cell_fall (scalar) { values ("4.437") ; }
        rise_transition (scalar) { values ("0") ; }
        fall_transition (scalar) { values ("0") ; }
      }
    }
  }
}
