/* Test input written for tests/test_paths.py and tests/test_constraints.py: one flop whose setup and hold tables differ at every corner, and one inverter whose delay and slew tables do. */
library (paths_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2;
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.001, 0.004");
  }
  cell (test_dff) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.100, 0.060", "0.180, 0.120");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.140, 0.090", "0.260, 0.200");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.020, 0.030", "-0.070, -0.010");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.040, 0.080", "-0.050, 0.010");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.200, 0.250", "0.240, 0.300");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.03, 0.08", "0.03, 0.08");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.180, 0.220", "0.210, 0.270");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.02, 0.06", "0.02, 0.06");
        }
      }
    }
  }
  cell (test_inv) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.030, 0.060", "0.045, 0.080");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.060, 0.120", "0.080, 0.150");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.025, 0.050", "0.040, 0.070");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.001, 0.004");
          values ("0.055, 0.100", "0.070, 0.130");
        }
      }
    }
  }
}
