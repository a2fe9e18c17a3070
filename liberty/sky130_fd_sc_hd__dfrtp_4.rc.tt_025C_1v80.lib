/*
 * Written by celltiming.
 * command: build/cmake/celltiming -c sky130_fd_sc_hd__dfrtp_4 --corner tt_025C_1v80 --kind rc -j 2 --fresh --constraint-tables setup_rising/fall_constraint,hold_rising/fall_constraint spec/defaults.toml spec/cells/sky130_fd_sc_hd__dfrtp_4.toml
 * commit: 3e0485e8c40f
 * date: 2026-12-21 20:57:46 UTC
 */
library (celltiming_rc_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template (constraint_template_14x7) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.001833493;
      rise_capacitance : 0.0019005646;
      fall_capacitance : 0.0017664215;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0021779968;
      rise_capacitance : 0.00221763;
      fall_capacitance : 0.0021383636;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (constraint_template_14x7) {
          index_1 ("0.01, 0.1325, 0.255, 0.31625, 0.3775, 0.43875, 0.5, 0.75, 0.875, 1, 1.125, 1.25, 1.375, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          values ("0.1171875, 0.17265625, 0.23046875, 0.33886719, 0.43261719, 0.51621094, 0.66113281", \
                  "0.078125, 0.13359375, 0.19140625, 0.29824219, 0.39199219, 0.47402344, 0.61816406", \
                  "0.0515625, 0.10703125, 0.1640625, 0.27011719, 0.36308594, 0.44511719, 0.58925781", \
                  "0.04140625, 0.096875, 0.15390625, 0.25917969, 0.35214844, 0.43417969, 0.57832031", \
                  "0.03203125, 0.0875, 0.14453125, 0.24980469, 0.34199219, 0.42402344, 0.56816406", \
                  "0.02421875, 0.0796875, 0.13671875, 0.24121094, 0.33339844, 0.41542969, 0.55957031", \
                  "0.0171875, 0.07265625, 0.1296875, 0.23339844, 0.32636719, 0.40761719, 0.55175781", \
                  "-0.00625, 0.05, 0.10703125, 0.20996094, 0.30136719, 0.38261719, 0.52675781", \
                  "-0.01484375, 0.04140625, 0.09765625, 0.20058594, 0.29199219, 0.37324219, 0.51738281", \
                  "-0.02265625, 0.034375, 0.090625, 0.19277344, 0.28417969, 0.36542969, 0.50957031", \
                  "-0.028125, 0.028125, 0.084375, 0.18652344, 0.27792969, 0.35917969, 0.50253906", \
                  "-0.03359375, 0.0234375, 0.0796875, 0.18105469, 0.27246094, 0.35371094, 0.49707031", \
                  "-0.0375, 0.01875, 0.075, 0.17714844, 0.26777344, 0.34902344, 0.49238281", \
                  "-0.04140625, 0.015625, 0.071875, 0.17324219, 0.26386719, 0.34511719, 0.48847656");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template_7x7) {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          values ("-0.0390625, -0.0953125, -0.15, -0.24296875, -0.31953125, -0.38515625, -0.49511719", \
                  "-0.01953125, -0.075, -0.1296875, -0.2234375, -0.3015625, -0.36875, -0.48339844", \
                  "-0.00234375, -0.05703125, -0.1125, -0.20625, -0.28515625, -0.3546875, -0.47324219", \
                  "0.025, -0.03125, -0.0859375, -0.18046875, -0.2609375, -0.33125, -0.45371094", \
                  "0.059375, 0.00234375, -0.05234375, -0.146875, -0.228125, -0.29921875, -0.42480469", \
                  "0.09765625, 0.040625, -0.0140625, -0.109375, -0.190625, -0.26328125, -0.38964844", \
                  "0.11484375, 0.05859375, 0.00390625, -0.090625, -0.17265625, -0.2453125, -0.37246094");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0043151398;
      rise_capacitance : 0.0043456268;
      fall_capacitance : 0.0042846527;
    }
    pin ("Q") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      function : "IQ";
      max_capacitance : 0.551157;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.359288, 0.364407, 0.378362, 0.412222, 0.493476, 0.719394, 1.43017", \
                  "0.364104, 0.369223, 0.383177, 0.417037, 0.498288, 0.724204, 1.43498", \
                  "0.375202, 0.380322, 0.394276, 0.428133, 0.509381, 0.735291, 1.44606", \
                  "0.400418, 0.405534, 0.419488, 0.453345, 0.534585, 0.760486, 1.47125", \
                  "0.444616, 0.449733, 0.463687, 0.497543, 0.578775, 0.804662, 1.51542", \
                  "0.502895, 0.50801, 0.521966, 0.555822, 0.637049, 0.862921, 1.57366", \
                  "0.565312, 0.570427, 0.584386, 0.618248, 0.699472, 0.925331, 1.63606");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.0406716, 0.0443556, 0.0550633, 0.0851645, 0.177235, 0.487804, 1.51562", \
                  "0.04067, 0.0443563, 0.0550606, 0.0851662, 0.177235, 0.487803, 1.51562", \
                  "0.040673, 0.0443655, 0.0550741, 0.0851626, 0.177235, 0.487804, 1.51562", \
                  "0.0406643, 0.0443725, 0.0550676, 0.0851743, 0.177234, 0.487805, 1.51562", \
                  "0.040669, 0.0443676, 0.0550617, 0.0851787, 0.177239, 0.487804, 1.51562", \
                  "0.040667, 0.0443795, 0.0550801, 0.0851893, 0.177244, 0.487805, 1.51562", \
                  "0.0406789, 0.044391, 0.0550949, 0.0852048, 0.177248, 0.487807, 1.51562");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.432869, 0.437993, 0.451715, 0.482819, 0.545043, 0.673487, 0.997081", \
                  "0.437673, 0.442797, 0.45652, 0.487624, 0.549847, 0.67829, 1.00188", \
                  "0.448806, 0.45393, 0.467654, 0.49876, 0.560981, 0.689422, 1.01301", \
                  "0.47424, 0.479369, 0.493096, 0.524199, 0.586418, 0.714856, 1.03844", \
                  "0.51766, 0.522786, 0.536516, 0.567625, 0.629843, 0.758273, 1.08185", \
                  "0.574233, 0.579361, 0.593096, 0.624209, 0.686428, 0.814851, 1.13842", \
                  "0.633264, 0.638398, 0.652139, 0.683258, 0.745478, 0.873898, 1.19746");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.0496996, 0.0525905, 0.060381, 0.0785828, 0.121474, 0.240393, 0.63209", \
                  "0.0497016, 0.0525933, 0.0603826, 0.0785849, 0.121474, 0.240393, 0.632091", \
                  "0.0497043, 0.052594, 0.0603881, 0.0785834, 0.121475, 0.240395, 0.63209", \
                  "0.0497057, 0.0526097, 0.0603908, 0.0785908, 0.121473, 0.240396, 0.632092", \
                  "0.0497214, 0.0526118, 0.0604064, 0.0785975, 0.12148, 0.240396, 0.63209", \
                  "0.0497373, 0.0526283, 0.0604226, 0.0786113, 0.121485, 0.240397, 0.63209", \
                  "0.0497499, 0.0526571, 0.0604396, 0.0786276, 0.121489, 0.240401, 0.632093");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.2639, 0.269173, 0.283306, 0.315337, 0.379128, 0.49612, 0.807791", \
                  "0.269712, 0.274983, 0.289118, 0.321156, 0.384949, 0.501942, 0.813613", \
                  "0.283503, 0.288773, 0.302908, 0.334946, 0.39874, 0.515737, 0.827409", \
                  "0.315784, 0.321053, 0.335185, 0.367215, 0.431, 0.547997, 0.859674", \
                  "0.391226, 0.396494, 0.410617, 0.442624, 0.506362, 0.623351, 0.935047", \
                  "0.566229, 0.571486, 0.585576, 0.617516, 0.681201, 0.798162, 1.10991", \
                  "0.897533, 0.904158, 0.921883, 0.961442, 1.03591, 1.15572, 1.46714");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.0514405, 0.0544236, 0.0624172, 0.0813065, 0.119209, 0.220994, 0.617755", \
                  "0.0514421, 0.0544284, 0.0624137, 0.0813072, 0.11921, 0.220989, 0.617756", \
                  "0.0514369, 0.0544289, 0.0624154, 0.0813088, 0.119208, 0.22099, 0.617756", \
                  "0.0514324, 0.0544251, 0.0624124, 0.0813077, 0.119211, 0.220991, 0.617756", \
                  "0.0514226, 0.0544031, 0.0623867, 0.0813007, 0.119234, 0.220989, 0.617756", \
                  "0.052439, 0.0553336, 0.0631356, 0.0819014, 0.119564, 0.221027, 0.617756", \
                  "0.0760617, 0.0792581, 0.0878515, 0.107639, 0.138667, 0.226462, 0.618367");
        }
      }
    }
  }
}
