/*
 * Written by celltiming.
 * command: liberty_writer_test LibertyWriter.CaseFileIsWriterOutput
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
  cell ("sky130_fd_sc_hd__a21oi_2") {
    area : 10;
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
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      capacitance : 0.0023;
      rise_capacitance : 0.0024;
      fall_capacitance : 0.0022;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
      function : "(!A1&!B1) | (!A2&!B1)";
      max_capacitance : 0.128184;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0565, 0.06258176, 0.07791056, 0.11654592, 0.213924, 0.4593608, 1.077972", \
                  "0.05976265, 0.06584441, 0.08117321, 0.11980857, 0.21718665, 0.46262345, 1.0812346", \
                  "0.067283225, 0.073364985, 0.088693785, 0.12732915, 0.22470723, 0.47014403, 1.0887552", \
                  "0.0846185, 0.09070026, 0.10602906, 0.14466442, 0.2420425, 0.4874793, 1.1060905", \
                  "0.12457775, 0.13065951, 0.14598831, 0.18462367, 0.28200175, 0.52743855, 1.1460497", \
                  "0.21668575, 0.22276751, 0.23809631, 0.27673167, 0.37410975, 0.61954655, 1.2381578", \
                  "0.429, 0.43508176, 0.45041056, 0.48904592, 0.586424, 0.8318608, 1.450472");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.028, 0.03636242, 0.05743952, 0.11056314, 0.244458, 0.5819336, 1.432524", \
                  "0.03126265, 0.03962507, 0.06070217, 0.11382579, 0.24772065, 0.58519625, 1.4357867", \
                  "0.038783225, 0.047145645, 0.068222745, 0.12134637, 0.25524123, 0.59271683, 1.4433072", \
                  "0.0561185, 0.06448092, 0.08555802, 0.13868164, 0.2725765, 0.6100521, 1.4606425", \
                  "0.09607775, 0.10444017, 0.12551727, 0.17864089, 0.31253575, 0.65001135, 1.5006017", \
                  "0.18818575, 0.19654817, 0.21762527, 0.27074889, 0.40464375, 0.74211935, 1.5927098", \
                  "0.4005, 0.40886242, 0.42993952, 0.48306314, 0.616958, 0.9544336, 1.805024");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0295, 0.03254088, 0.04020528, 0.05952296, 0.108212, 0.2309304, 0.540236", \
                  "0.03276265, 0.03580353, 0.04346793, 0.06278561, 0.11147465, 0.23419305, 0.54349865", \
                  "0.040283225, 0.043324105, 0.050988505, 0.070306185, 0.11899523, 0.24171363, 0.55101923", \
                  "0.0576185, 0.06065938, 0.06832378, 0.08764146, 0.1363305, 0.2590489, 0.5683545", \
                  "0.09757775, 0.10061863, 0.10828303, 0.12760071, 0.17628975, 0.29900815, 0.60831375", \
                  "0.18968575, 0.19272663, 0.20039103, 0.21970871, 0.26839775, 0.39111615, 0.70042175", \
                  "0.402, 0.40504088, 0.41270528, 0.43202296, 0.480712, 0.6034304, 0.912736");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0155, 0.02006132, 0.03155792, 0.06053444, 0.133568, 0.3176456, 0.781604", \
                  "0.01876265, 0.02332397, 0.03482057, 0.06379709, 0.13683065, 0.32090825, 0.78486665", \
                  "0.026283225, 0.030844545, 0.042341145, 0.071317665, 0.14435122, 0.32842883, 0.79238723", \
                  "0.0436185, 0.04817982, 0.05967642, 0.08865294, 0.1616865, 0.3457641, 0.8097225", \
                  "0.08357775, 0.08813907, 0.09963567, 0.12861219, 0.20164575, 0.38572335, 0.84968175", \
                  "0.17568575, 0.18024707, 0.19174367, 0.22072019, 0.29375375, 0.47783135, 0.94178975", \
                  "0.388, 0.39256132, 0.40405792, 0.43303444, 0.506068, 0.6901456, 1.154104");
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A2&!B1";
        sdf_cond : "A2 == 1'b1 && B1 == 1'b0";
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0665, 0.07258176, 0.08791056, 0.12654592, 0.223924, 0.4693608, 1.087972", \
                  "0.06976265, 0.07584441, 0.09117321, 0.12980857, 0.22718665, 0.47262345, 1.0912346", \
                  "0.077283225, 0.083364985, 0.098693785, 0.13732914, 0.23470723, 0.48014403, 1.0987552", \
                  "0.0946185, 0.10070026, 0.11602906, 0.15466442, 0.2520425, 0.4974793, 1.1160905", \
                  "0.13457775, 0.14065951, 0.15598831, 0.19462367, 0.29200175, 0.53743855, 1.1560497", \
                  "0.22668575, 0.23276751, 0.24809631, 0.28673167, 0.38410975, 0.62954655, 1.2481577", \
                  "0.439, 0.44508176, 0.46041056, 0.49904592, 0.596424, 0.8418608, 1.460472");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.028, 0.03636242, 0.05743952, 0.11056314, 0.244458, 0.5819336, 1.432524", \
                  "0.03126265, 0.03962507, 0.06070217, 0.11382579, 0.24772065, 0.58519625, 1.4357867", \
                  "0.038783225, 0.047145645, 0.068222745, 0.12134637, 0.25524123, 0.59271683, 1.4433072", \
                  "0.0561185, 0.06448092, 0.08555802, 0.13868164, 0.2725765, 0.6100521, 1.4606425", \
                  "0.09607775, 0.10444017, 0.12551727, 0.17864089, 0.31253575, 0.65001135, 1.5006017", \
                  "0.18818575, 0.19654817, 0.21762527, 0.27074889, 0.40464375, 0.74211935, 1.5927098", \
                  "0.4005, 0.40886242, 0.42993952, 0.48306314, 0.616958, 0.9544336, 1.805024");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0345, 0.03754088, 0.04520528, 0.06452296, 0.113212, 0.2359304, 0.545236", \
                  "0.03776265, 0.04080353, 0.04846793, 0.06778561, 0.11647465, 0.23919305, 0.54849865", \
                  "0.045283225, 0.048324105, 0.055988505, 0.075306185, 0.12399523, 0.24671362, 0.55601923", \
                  "0.0626185, 0.06565938, 0.07332378, 0.09264146, 0.1413305, 0.2640489, 0.5733545", \
                  "0.10257775, 0.10561863, 0.11328303, 0.13260071, 0.18128975, 0.30400815, 0.61331375", \
                  "0.19468575, 0.19772663, 0.20539103, 0.22470871, 0.27339775, 0.39611615, 0.70542175", \
                  "0.407, 0.41004088, 0.41770528, 0.43702296, 0.485712, 0.6084304, 0.917736");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0155, 0.02006132, 0.03155792, 0.06053444, 0.133568, 0.3176456, 0.781604", \
                  "0.01876265, 0.02332397, 0.03482057, 0.06379709, 0.13683065, 0.32090825, 0.78486665", \
                  "0.026283225, 0.030844545, 0.042341145, 0.071317665, 0.14435122, 0.32842883, 0.79238723", \
                  "0.0436185, 0.04817982, 0.05967642, 0.08865294, 0.1616865, 0.3457641, 0.8097225", \
                  "0.08357775, 0.08813907, 0.09963567, 0.12861219, 0.20164575, 0.38572335, 0.84968175", \
                  "0.17568575, 0.18024707, 0.19174367, 0.22072019, 0.29375375, 0.47783135, 0.94178975", \
                  "0.388, 0.39256132, 0.40405792, 0.43303444, 0.506068, 0.6901456, 1.154104");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0615, 0.06758176, 0.08291056, 0.12154592, 0.218924, 0.4643608, 1.082972", \
                  "0.06476265, 0.07084441, 0.08617321, 0.12480857, 0.22218665, 0.46762345, 1.0862346", \
                  "0.072283225, 0.078364985, 0.093693785, 0.13232915, 0.22970723, 0.47514403, 1.0937552", \
                  "0.0896185, 0.09570026, 0.11102906, 0.14966442, 0.2470425, 0.4924793, 1.1110905", \
                  "0.12957775, 0.13565951, 0.15098831, 0.18962367, 0.28700175, 0.53243855, 1.1510497", \
                  "0.22168575, 0.22776751, 0.24309631, 0.28173167, 0.37910975, 0.62454655, 1.2431577", \
                  "0.434, 0.44008176, 0.45541056, 0.49404592, 0.591424, 0.8368608, 1.455472");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.028, 0.03636242, 0.05743952, 0.11056314, 0.244458, 0.5819336, 1.432524", \
                  "0.03126265, 0.03962507, 0.06070217, 0.11382579, 0.24772065, 0.58519625, 1.4357867", \
                  "0.038783225, 0.047145645, 0.068222745, 0.12134637, 0.25524123, 0.59271683, 1.4433072", \
                  "0.0561185, 0.06448092, 0.08555802, 0.13868164, 0.2725765, 0.6100521, 1.4606425", \
                  "0.09607775, 0.10444017, 0.12551727, 0.17864089, 0.31253575, 0.65001135, 1.5006017", \
                  "0.18818575, 0.19654817, 0.21762527, 0.27074889, 0.40464375, 0.74211935, 1.5927098", \
                  "0.4005, 0.40886242, 0.42993952, 0.48306314, 0.616958, 0.9544336, 1.805024");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.032, 0.03504088, 0.04270528, 0.06202296, 0.110712, 0.2334304, 0.542736", \
                  "0.03526265, 0.03830353, 0.04596793, 0.06528561, 0.11397465, 0.23669305, 0.54599865", \
                  "0.042783225, 0.045824105, 0.053488505, 0.072806185, 0.12149523, 0.24421363, 0.55351922", \
                  "0.0601185, 0.06315938, 0.07082378, 0.09014146, 0.1388305, 0.2615489, 0.5708545", \
                  "0.10007775, 0.10311863, 0.11078303, 0.13010071, 0.17878975, 0.30150815, 0.61081375", \
                  "0.19218575, 0.19522663, 0.20289103, 0.22220871, 0.27089775, 0.39361615, 0.70292175", \
                  "0.4045, 0.40754088, 0.41520528, 0.43452296, 0.483212, 0.6059304, 0.915236");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0155, 0.02006132, 0.03155792, 0.06053444, 0.133568, 0.3176456, 0.781604", \
                  "0.01876265, 0.02332397, 0.03482057, 0.06379709, 0.13683065, 0.32090825, 0.78486665", \
                  "0.026283225, 0.030844545, 0.042341145, 0.071317665, 0.14435122, 0.32842883, 0.79238723", \
                  "0.0436185, 0.04817982, 0.05967642, 0.08865294, 0.1616865, 0.3457641, 0.8097225", \
                  "0.08357775, 0.08813907, 0.09963567, 0.12861219, 0.20164575, 0.38572335, 0.84968175", \
                  "0.17568575, 0.18024707, 0.19174367, 0.22072019, 0.29375375, 0.47783135, 0.94178975", \
                  "0.388, 0.39256132, 0.40405792, 0.43303444, 0.506068, 0.6901456, 1.154104");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0465, 0.05258176, 0.06791056, 0.10654592, 0.203924, 0.4493608, 1.067972", \
                  "0.04976265, 0.05584441, 0.07117321, 0.10980857, 0.20718665, 0.45262345, 1.0712346", \
                  "0.057283225, 0.063364985, 0.078693785, 0.11732915, 0.21470723, 0.46014403, 1.0787552", \
                  "0.0746185, 0.08070026, 0.09602906, 0.13466442, 0.2320425, 0.4774793, 1.0960905", \
                  "0.11457775, 0.12065951, 0.13598831, 0.17462367, 0.27200175, 0.51743855, 1.1360497", \
                  "0.20668575, 0.21276751, 0.22809631, 0.26673167, 0.36410975, 0.60954655, 1.2281577", \
                  "0.419, 0.42508176, 0.44041056, 0.47904592, 0.576424, 0.8218608, 1.440472");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.028, 0.03636242, 0.05743952, 0.11056314, 0.244458, 0.5819336, 1.432524", \
                  "0.03126265, 0.03962507, 0.06070217, 0.11382579, 0.24772065, 0.58519625, 1.4357867", \
                  "0.038783225, 0.047145645, 0.068222745, 0.12134637, 0.25524123, 0.59271683, 1.4433072", \
                  "0.0561185, 0.06448092, 0.08555802, 0.13868164, 0.2725765, 0.6100521, 1.4606425", \
                  "0.09607775, 0.10444017, 0.12551727, 0.17864089, 0.31253575, 0.65001135, 1.5006017", \
                  "0.18818575, 0.19654817, 0.21762527, 0.27074889, 0.40464375, 0.74211935, 1.5927098", \
                  "0.4005, 0.40886242, 0.42993952, 0.48306314, 0.616958, 0.9544336, 1.805024");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0245, 0.02754088, 0.03520528, 0.05452296, 0.103212, 0.2259304, 0.535236", \
                  "0.02776265, 0.03080353, 0.03846793, 0.05778561, 0.10647465, 0.22919305, 0.53849865", \
                  "0.035283225, 0.038324105, 0.045988505, 0.065306185, 0.11399523, 0.23671363, 0.54601922", \
                  "0.0526185, 0.05565938, 0.06332378, 0.08264146, 0.1313305, 0.2540489, 0.5633545", \
                  "0.09257775, 0.09561863, 0.10328303, 0.12260071, 0.17128975, 0.29400815, 0.60331375", \
                  "0.18468575, 0.18772663, 0.19539103, 0.21470871, 0.26339775, 0.38611615, 0.69542175", \
                  "0.397, 0.40004088, 0.40770528, 0.42702296, 0.475712, 0.5984304, 0.907736");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00126022, 0.00317632, 0.00800574, 0.020178, 0.0508576, 0.128184");
          values ("0.0155, 0.02006132, 0.03155792, 0.06053444, 0.133568, 0.3176456, 0.781604", \
                  "0.01876265, 0.02332397, 0.03482057, 0.06379709, 0.13683065, 0.32090825, 0.78486665", \
                  "0.026283225, 0.030844545, 0.042341145, 0.071317665, 0.14435122, 0.32842883, 0.79238723", \
                  "0.0436185, 0.04817982, 0.05967642, 0.08865294, 0.1616865, 0.3457641, 0.8097225", \
                  "0.08357775, 0.08813907, 0.09963567, 0.12861219, 0.20164575, 0.38572335, 0.84968175", \
                  "0.17568575, 0.18024707, 0.19174367, 0.22072019, 0.29375375, 0.47783135, 0.94178975", \
                  "0.388, 0.39256132, 0.40405792, 0.43303444, 0.506068, 0.6901456, 1.154104");
        }
      }
    }
  }
}
