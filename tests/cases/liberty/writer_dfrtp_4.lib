/*
 * Written by celltiming.
 * command: liberty_writer_test LibertyWriter.FlopCaseFilesAreWriterOutput
 * tables: made up from slew and load, not measured
 */
library (celltiming_case_tt_025C_1v80) {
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
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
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
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 25;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0627, 0.0725, 0.0925", \
                  "0.1852, 0.195, 0.215", \
                  "0.4352, 0.445, 0.465");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1028, 0.1175, 0.1475", \
                  "0.2253, 0.24, 0.27", \
                  "0.4753, 0.49, 0.52");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0573, -0.0475, -0.0275", \
                  "0.0652, 0.075, 0.095", \
                  "0.3152, 0.325, 0.345");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0972, -0.0825, -0.0525", \
                  "0.0253, 0.04, 0.07", \
                  "0.2753, 0.29, 0.32");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0018;
      rise_capacitance : 0.0019;
      fall_capacitance : 0.0017;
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
          values ("0.3565, 0.36535616, 0.39382016, 0.4853048, 0.7793384, 1.724372, 4.761756", \
                  "0.35976265, 0.36861881, 0.39708281, 0.48856745, 0.78260105, 1.7276346, 4.7650187", \
                  "0.36728322, 0.37613938, 0.40460338, 0.49608802, 0.79012163, 1.7351552, 4.7725392", \
                  "0.3846185, 0.39347466, 0.42193866, 0.5134233, 0.8074569, 1.7524905, 4.7898745", \
                  "0.42457775, 0.43343391, 0.46189791, 0.55338255, 0.84741615, 1.7924497, 4.8298337", \
                  "0.51668575, 0.52554191, 0.55400591, 0.64549055, 0.93952415, 1.8845577, 4.9219418", \
                  "0.729, 0.73785616, 0.76632016, 0.8578048, 1.1518384, 2.096872, 5.134256");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.028, 0.04017722, 0.07931522, 0.2051066, 0.6094028, 1.908824, 6.085227", \
                  "0.03126265, 0.04343987, 0.08257787, 0.20836925, 0.61266545, 1.9120866, 6.0884896", \
                  "0.038783225, 0.050960445, 0.090098445, 0.21588983, 0.62018603, 1.9196072, 6.0960102", \
                  "0.0561185, 0.06829572, 0.10743372, 0.2332251, 0.6375213, 1.9369425, 6.1133455", \
                  "0.09607775, 0.10825497, 0.14739297, 0.27318435, 0.67748055, 1.9769017, 6.1533047", \
                  "0.18818575, 0.20036297, 0.23950097, 0.36529235, 0.76958855, 2.0690097, 6.2454127", \
                  "0.4005, 0.41267722, 0.45181522, 0.5776066, 0.9819028, 2.281324, 6.457727");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.1795, 0.18392808, 0.19816008, 0.2439024, 0.3909192, 0.863436, 2.382128", \
                  "0.18276265, 0.18719073, 0.20142273, 0.24716505, 0.39418185, 0.86669865, 2.3853907", \
                  "0.19028323, 0.19471131, 0.2089433, 0.25468563, 0.40170242, 0.87421923, 2.3929112", \
                  "0.2076185, 0.21204658, 0.22627858, 0.2720209, 0.4190377, 0.8915545, 2.4102465", \
                  "0.24757775, 0.25200583, 0.26623783, 0.31198015, 0.45899695, 0.93151375, 2.4502057", \
                  "0.33968575, 0.34411383, 0.35834583, 0.40408815, 0.55110495, 1.0236217, 2.5423137", \
                  "0.552, 0.55642808, 0.57066008, 0.6164024, 0.7634192, 1.235936, 2.754628");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.0155, 0.02214212, 0.04349012, 0.1121036, 0.3326288, 1.041404, 3.319442", \
                  "0.01876265, 0.02540477, 0.04675277, 0.11536625, 0.33589145, 1.0446667, 3.3227047", \
                  "0.026283225, 0.032925345, 0.054273345, 0.12288683, 0.34341203, 1.0521872, 3.3302252", \
                  "0.0436185, 0.05026062, 0.07160862, 0.1402221, 0.3607473, 1.0695225, 3.3475605", \
                  "0.08357775, 0.09021987, 0.11156787, 0.18018135, 0.40070655, 1.1094818, 3.3875198", \
                  "0.17568575, 0.18232787, 0.20367587, 0.27228935, 0.49281455, 1.2015898, 3.4796278", \
                  "0.388, 0.39464212, 0.41599012, 0.4846036, 0.7051288, 1.413904, 3.691942");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.3045, 0.30892808, 0.32316008, 0.3689024, 0.5159192, 0.988436, 2.507128", \
                  "0.30776265, 0.31219073, 0.32642273, 0.37216505, 0.51918185, 0.99169865, 2.5103907", \
                  "0.31528323, 0.31971131, 0.33394331, 0.37968563, 0.52670242, 0.99921923, 2.5179112", \
                  "0.3326185, 0.33704658, 0.35127858, 0.3970209, 0.5440377, 1.0165545, 2.5352465", \
                  "0.37257775, 0.37700583, 0.39123783, 0.43698015, 0.58399695, 1.0565137, 2.5752057", \
                  "0.46468575, 0.46911383, 0.48334583, 0.52908815, 0.67610495, 1.1486217, 2.6673137", \
                  "0.677, 0.68142808, 0.69566008, 0.7414024, 0.8884192, 1.360936, 2.879628");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160702, 0.00516502, 0.0166006, 0.0533548, 0.171484, 0.551157");
          values ("0.0355, 0.04214212, 0.06349012, 0.1321036, 0.3526288, 1.061404, 3.339442", \
                  "0.03876265, 0.04540477, 0.06675277, 0.13536625, 0.35589145, 1.0646666, 3.3427047", \
                  "0.046283225, 0.052925345, 0.074273345, 0.14288682, 0.36341202, 1.0721872, 3.3502252", \
                  "0.0636185, 0.07026062, 0.09160862, 0.1602221, 0.3807473, 1.0895225, 3.3675605", \
                  "0.10357775, 0.11021987, 0.13156787, 0.20018135, 0.42070655, 1.1294818, 3.4075198", \
                  "0.19568575, 0.20232787, 0.22367587, 0.29228935, 0.51281455, 1.2215898, 3.4996278", \
                  "0.408, 0.41464212, 0.43599012, 0.5046036, 0.7251288, 1.433904, 3.711942");
        }
      }
    }
  }
}
