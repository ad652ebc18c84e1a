/* domino_or4_fdl_1 in the form that R4 of the design review rejected: combinational CLK to Z
   arcs and a rise setup on every input. The tests time it to show that their checks catch
   that form. The numbers are round stand-ins. */
library (domino_combinational_clock) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  cell (domino_or4_fdl_1) {
    area : 21.7728;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.018"); }
        fall_constraint (scalar) { values ("-0.050"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("0.050"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.018"); }
        fall_constraint (scalar) { values ("-0.050"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("0.050"); }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.018"); }
        fall_constraint (scalar) { values ("-0.050"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("0.050"); }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("-0.018"); }
        fall_constraint (scalar) { values ("-0.050"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (scalar) { values ("0.050"); }
      }
    }
    pin (Z) {
      direction : output;
      function : "CLK&(A|B|C|D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.150"); }
        rise_transition (scalar) { values ("0.100"); }
        cell_fall (scalar) { values ("0.300"); }
        fall_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.100"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (scalar) { values ("0.100"); }
        rise_transition (scalar) { values ("0.100"); }
      }
    }
  }
}
