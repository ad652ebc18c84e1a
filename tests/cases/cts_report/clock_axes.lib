/* Made-up cells for tests/test_cts_check.py. In each cell a different table sets each end of the CLK slew
   range, and the tables that CLK's slew does not index would narrow it if they were counted. */
library (clock_axes) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (delay_slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.3");
    index_2 ("0.05, 0.9");
  }
  lu_table_template (constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.001, 0.002");
    index_2 ("0.01, 2.0");
  }
  power_lut_template (energy) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.6");
  }
  power_lut_template (energy_load) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.1");
  }

  /* CLK's power table sets the minimum with its own index_1, and the delay table the maximum with its own. */
  cell (axes_power_low) {
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        rise_power (energy) {
          index_1 ("0.05, 0.8");
          values ("0.001, 0.002");
        }
      }
    }
    pin (A) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        rise_power (energy) {
          index_1 ("0.1, 0.2");
          values ("0.001, 0.002");
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_slew_first) {
          index_1 ("0.01, 0.3");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_slew_first) {
          index_1 ("0.1, 0.2");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }

  /* The delay table sets the minimum on its second axis, and CLK's power table the maximum from its template. */
  cell (axes_timing_low) {
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
        fall_power (energy) {
          values ("0.001, 0.002");
        }
      }
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_load_first) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }

  /* Only Z's power table related to CLK bounds the slew. */
  cell (axes_output_power) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_slew_first) {
          index_1 ("0.01, 2.0");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_load) {
          values ("0.001, 0.002", "0.003, 0.004");
        }
      }
    }
  }

  /* No table takes the slew of CLK. */
  cell (axes_unindexed) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (A) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_slew_first) {
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
