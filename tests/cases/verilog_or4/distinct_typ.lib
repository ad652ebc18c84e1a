/* Test case of `domino verilog`: the draft typical Liberty with a distinct made-up value in every table
   entry, delays growing with slew and load, and the largest constraint entry at different points. */
library (domino_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25.0;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294");
    index_2 ("0.0186, 0.3294");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (domino_or4_fdl_1) {
    area : 21.7728;
    cell_leakage_power : 200;
    leakage_power () {
      when : "!CLK";
      value : 200;
    }
    leakage_power () {
      when : "CLK&!A&!B&!C&!D";
      value : 200;
    }
    leakage_power () {
      when : "CLK&A&!B&!C&!D";
      value : 200;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0020, 0.0026, 0.0032, 0.0038, 0.0044" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0020, 0.0026, 0.0032, 0.0038, 0.0044" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"-0.0370, -0.0520", \
"-0.0570, -0.0450" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"0.0460, 0.0650", \
"0.0520, 0.0570" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0011, 0.0014, 0.0017, 0.0020, 0.0023" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0011, 0.0014, 0.0017, 0.0020, 0.0023" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"-0.0520, -0.0370", \
"-0.0450, -0.0570" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"0.0540, 0.0460", \
"0.0650, 0.0570" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0012, 0.0015, 0.0018, 0.0021, 0.0024" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0012, 0.0015, 0.0018, 0.0021, 0.0024" \
          );
        }
      }
    }
    pin (C) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"-0.0350, -0.0500", \
"-0.0550, -0.0430" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"0.0480, 0.0670", \
"0.0540, 0.0590" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0013, 0.0016, 0.0019, 0.0022, 0.0025" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0013, 0.0016, 0.0019, 0.0022, 0.0025" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"-0.0500, -0.0350", \
"-0.0430, -0.0550" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.3294");
          index_2 ("0.0186, 0.3294");
          values ( \
"0.0560, 0.0480", \
"0.0670, 0.0590" \
          );
        }
      }
      internal_power () {
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0014, 0.0017, 0.0020, 0.0023, 0.0026" \
          );
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
"0.0014, 0.0017, 0.0020, 0.0023, 0.0026" \
          );
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "CLK&(A|B|C|D)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1500, 0.2400, 0.3300, 0.4200, 0.5100", \
"0.1876, 0.3001, 0.4126, 0.5251, 0.6376", \
"0.2252, 0.3602, 0.4952, 0.6302, 0.7652", \
"0.2628, 0.4203, 0.5778, 0.7353, 0.8928", \
"0.3004, 0.4804, 0.6604, 0.8404, 1.0204" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1000, 0.1600, 0.2200, 0.2800, 0.3400", \
"0.1251, 0.2001, 0.2751, 0.3501, 0.4251", \
"0.1502, 0.2402, 0.3302, 0.4202, 0.5102", \
"0.1753, 0.2803, 0.3853, 0.4903, 0.5953", \
"0.2004, 0.3204, 0.4404, 0.5604, 0.6804" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.3000, 0.4800, 0.6600, 0.8400, 1.0200", \
"0.3751, 0.6001, 0.8251, 1.0501, 1.2751", \
"0.4502, 0.7202, 0.9902, 1.2602, 1.5302", \
"0.5253, 0.8403, 1.1553, 1.4703, 1.7853", \
"0.6004, 0.9604, 1.3204, 1.6804, 2.0404" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1000, 0.1600, 0.2200, 0.2800, 0.3400", \
"0.1251, 0.2001, 0.2751, 0.3501, 0.4251", \
"0.1502, 0.2402, 0.3302, 0.4202, 0.5102", \
"0.1753, 0.2803, 0.3853, 0.4903, 0.5953", \
"0.2004, 0.3204, 0.4404, 0.5604, 0.6804" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0050, 0.0080, 0.0110, 0.0140, 0.0170", \
"0.0064, 0.0101, 0.0139, 0.0176, 0.0214", \
"0.0077, 0.0122, 0.0167, 0.0212, 0.0257", \
"0.0091, 0.0143, 0.0196, 0.0248, 0.0301", \
"0.0104, 0.0164, 0.0224, 0.0284, 0.0344" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0050, 0.0080, 0.0110, 0.0140, 0.0170", \
"0.0064, 0.0101, 0.0139, 0.0176, 0.0214", \
"0.0077, 0.0122, 0.0167, 0.0212, 0.0257", \
"0.0091, 0.0143, 0.0196, 0.0248, 0.0301", \
"0.0104, 0.0164, 0.0224, 0.0284, 0.0344" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1007, 0.1607, 0.2207, 0.2807, 0.3407", \
"0.1258, 0.2008, 0.2758, 0.3508, 0.4258", \
"0.1509, 0.2409, 0.3309, 0.4209, 0.5109", \
"0.1760, 0.2810, 0.3860, 0.4910, 0.5960", \
"0.2011, 0.3211, 0.4411, 0.5611, 0.6811" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1007, 0.1607, 0.2207, 0.2807, 0.3407", \
"0.1258, 0.2008, 0.2758, 0.3508, 0.4258", \
"0.1509, 0.2409, 0.3309, 0.4209, 0.5109", \
"0.1760, 0.2810, 0.3860, 0.4910, 0.5960", \
"0.2011, 0.3211, 0.4411, 0.5611, 0.6811" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0057, 0.0087, 0.0117, 0.0147, 0.0177", \
"0.0071, 0.0108, 0.0146, 0.0183, 0.0221", \
"0.0084, 0.0129, 0.0174, 0.0219, 0.0264", \
"0.0097, 0.0150, 0.0203, 0.0255, 0.0308", \
"0.0111, 0.0171, 0.0231, 0.0291, 0.0351" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1014, 0.1614, 0.2214, 0.2814, 0.3414", \
"0.1265, 0.2015, 0.2765, 0.3515, 0.4265", \
"0.1516, 0.2416, 0.3316, 0.4216, 0.5116", \
"0.1767, 0.2817, 0.3867, 0.4917, 0.5967", \
"0.2018, 0.3218, 0.4418, 0.5618, 0.6818" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1014, 0.1614, 0.2214, 0.2814, 0.3414", \
"0.1265, 0.2015, 0.2765, 0.3515, 0.4265", \
"0.1516, 0.2416, 0.3316, 0.4216, 0.5116", \
"0.1767, 0.2817, 0.3867, 0.4917, 0.5967", \
"0.2018, 0.3218, 0.4418, 0.5618, 0.6818" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0064, 0.0094, 0.0124, 0.0154, 0.0184", \
"0.0078, 0.0115, 0.0153, 0.0190, 0.0227", \
"0.0091, 0.0136, 0.0181, 0.0226, 0.0271", \
"0.0105, 0.0157, 0.0210, 0.0262, 0.0314", \
"0.0118, 0.0178, 0.0238, 0.0298, 0.0358" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1021, 0.1621, 0.2221, 0.2821, 0.3421", \
"0.1272, 0.2022, 0.2772, 0.3522, 0.4272", \
"0.1523, 0.2423, 0.3323, 0.4223, 0.5123", \
"0.1774, 0.2824, 0.3874, 0.4924, 0.5974", \
"0.2025, 0.3225, 0.4425, 0.5625, 0.6825" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1021, 0.1621, 0.2221, 0.2821, 0.3421", \
"0.1272, 0.2022, 0.2772, 0.3522, 0.4272", \
"0.1523, 0.2423, 0.3323, 0.4223, 0.5123", \
"0.1774, 0.2824, 0.3874, 0.4924, 0.5974", \
"0.2025, 0.3225, 0.4425, 0.5625, 0.6825" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0071, 0.0101, 0.0131, 0.0161, 0.0191", \
"0.0084, 0.0122, 0.0160, 0.0197, 0.0235", \
"0.0098, 0.0143, 0.0188, 0.0233, 0.0278", \
"0.0112, 0.0164, 0.0217, 0.0269, 0.0322", \
"0.0125, 0.0185, 0.0245, 0.0305, 0.0365" \
          );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1028, 0.1628, 0.2228, 0.2828, 0.3428", \
"0.1279, 0.2029, 0.2779, 0.3529, 0.4279", \
"0.1530, 0.2430, 0.3330, 0.4230, 0.5130", \
"0.1781, 0.2831, 0.3881, 0.4931, 0.5981", \
"0.2032, 0.3232, 0.4432, 0.5632, 0.6832" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.1028, 0.1628, 0.2228, 0.2828, 0.3428", \
"0.1279, 0.2029, 0.2779, 0.3529, 0.4279", \
"0.1530, 0.2430, 0.3330, 0.4230, 0.5130", \
"0.1781, 0.2831, 0.3881, 0.4931, 0.5981", \
"0.2032, 0.3232, 0.4432, 0.5632, 0.6832" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0078, 0.0108, 0.0138, 0.0168, 0.0198", \
"0.0092, 0.0129, 0.0167, 0.0204, 0.0242", \
"0.0105, 0.0150, 0.0195, 0.0240, 0.0285", \
"0.0119, 0.0171, 0.0224, 0.0276, 0.0329", \
"0.0132, 0.0192, 0.0252, 0.0312, 0.0372" \
          );
        }
      }
    }
  }
}
