library ("irstage_tt") {
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_cell_leakage_power : 0.0;
  default_fanout_load : 1.0;
  default_inout_pin_cap : 0.0;
  default_input_pin_cap : 0.0;
  default_max_transition : 1.5;
  default_output_pin_cap : 0.0;
  default_leakage_power_density : 0.0;
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1.0;
    temperature : 25.0;
    tree_type : "balanced_tree";
  }
  lu_table_template ("delay_template_4x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.1078461203, 0.4022053958, 1.5");
    index_2 ("0.0005, 0.02174538683, 0.4910329256");
  }
  lu_table_template ("delay_template_3x5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.1672446812, 1.5");
    index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
  }
  lu_table_template ("delay_template_2x4") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 1.5");
    index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
  }
  cell ("sky130_fd_sc_hd__inv_4") {
    area : 5.0048;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.008223852;
      rise_capacitance : 0.008223852;
      fall_capacitance : 0.008223852;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.4910329256;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_4x3") {
          index_1 ("0.005, 0.1078461203, 0.4022053958, 1.5");
          index_2 ("0.0005, 0.02174538683, 0.4910329256");
          values ("0.01295, 0.07456162181, 1.435495484", \
            "0.04380383609, 0.1054154579, 1.46634932", \
            "0.1321116187, 0.1937232405, 1.554657103", \
            "0.46145, 0.5230616218, 1.883995484");
        }
        rise_transition ("delay_template_4x3") {
          index_1 ("0.005, 0.1078461203, 0.4022053958, 1.5");
          index_2 ("0.0005, 0.02174538683, 0.4910329256");
          values ("0.0118, 0.1201514728, 2.513517921", \
            "0.03751153007, 0.1458630029, 2.539229451", \
            "0.1111013489, 0.2194528218, 2.61281927", \
            "0.38555, 0.4939014728, 2.887267921");
        }
        cell_fall ("delay_template_4x3") {
          index_1 ("0.005, 0.1078461203, 0.4022053958, 1.5");
          index_2 ("0.0005, 0.02174538683, 0.4910329256");
          values ("0.01105, 0.05566531234, 1.041169144", \
            "0.03161922406, 0.0762345364, 1.061738368", \
            "0.09049107916, 0.1351063915, 1.120610223", \
            "0.31005, 0.3546653123, 1.340169144");
        }
        fall_transition ("delay_template_4x3") {
          index_1 ("0.005, 0.1078461203, 0.4022053958, 1.5");
          index_2 ("0.0005, 0.02174538683, 0.4910329256");
          values ("0.0086, 0.08083431522, 1.676411947", \
            "0.02711230165, 0.09934661688, 1.694924249", \
            "0.08009697124, 0.1523312865, 1.747908918", \
            "0.2777, 0.3499343152, 1.945511947");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002055762;
      rise_capacitance : 0.002055762;
      fall_capacitance : 0.002055762;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002033021;
      rise_capacitance : 0.002033021;
      fall_capacitance : 0.002033021;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      function : "(!A) | (!B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1248932872;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.01295, 0.01726448184, 0.03441672474, 0.1026055473, 0.3736905329", \
            "0.06162340436, 0.0659378862, 0.0830901291, 0.1512789516, 0.4223639372", \
            "0.46145, 0.4657644818, 0.4829167247, 0.5511055473, 0.8221905329");
        }
        rise_transition ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.0118, 0.01938753703, 0.04955182626, 0.1694701004, 0.6462057647", \
            "0.0523611703, 0.05994870733, 0.09011299656, 0.2100312707, 0.686766935", \
            "0.38555, 0.393137537, 0.4233018263, 0.5432201004, 1.019955765");
        }
        cell_fall ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.01105, 0.01417427995, 0.02659486964, 0.07597298252, 0.2722759031", \
            "0.04349893624, 0.04662321619, 0.05904380588, 0.1084219188, 0.3047248394", \
            "0.31005, 0.31317428, 0.3255948696, 0.3749729825, 0.5712759031");
        }
        fall_transition ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.0086, 0.01365835802, 0.03376788417, 0.1137134003, 0.4315371765", \
            "0.03780404262, 0.04286240063, 0.06297192679, 0.1429174429, 0.4607412191", \
            "0.2777, 0.282758358, 0.3028678842, 0.3828134003, 0.7006371765");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.01295, 0.01726448184, 0.03441672474, 0.1026055473, 0.3736905329", \
            "0.06162340436, 0.0659378862, 0.0830901291, 0.1512789516, 0.4223639372", \
            "0.46145, 0.4657644818, 0.4829167247, 0.5511055473, 0.8221905329");
        }
        rise_transition ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.0118, 0.01938753703, 0.04955182626, 0.1694701004, 0.6462057647", \
            "0.0523611703, 0.05994870733, 0.09011299656, 0.2100312707, 0.686766935", \
            "0.38555, 0.393137537, 0.4233018263, 0.5432201004, 1.019955765");
        }
        cell_fall ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.01105, 0.01417427995, 0.02659486964, 0.07597298252, 0.2722759031", \
            "0.04349893624, 0.04662321619, 0.05904380588, 0.1084219188, 0.3047248394", \
            "0.31005, 0.31317428, 0.3255948696, 0.3749729825, 0.5712759031");
        }
        fall_transition ("delay_template_3x5") {
          index_1 ("0.005, 0.1672446812, 1.5");
          index_2 ("0.0005, 0.001987752358, 0.007902318875, 0.03141570596, 0.1248932872");
          values ("0.0086, 0.01365835802, 0.03376788417, 0.1137134003, 0.4315371765", \
            "0.03780404262, 0.04286240063, 0.06297192679, 0.1429174429, 0.4607412191", \
            "0.2777, 0.282758358, 0.3028678842, 0.3828134003, 0.7006371765");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__einvp_1") {
    area : 6.256;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.001482139158;
      rise_capacitance : 0.001482139158;
      fall_capacitance : 0.001482139158;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("TE") {
      direction : input;
      capacitance : 0.001948294198;
      rise_capacitance : 0.001948294198;
      fall_capacitance : 0.001948294198;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_transition : 1.5;
    }
    pin ("Z") {
      direction : output;
      function : "!A";
      three_state : "!TE";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.06394461564;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "TE";
        cell_rise ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.01295, 0.01880543355, 0.0483064547, 0.1969393854", \
            "0.46145, 0.4673054335, 0.4968064547, 0.6454393854");
        }
        rise_transition ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.0118, 0.02209748658, 0.07397859274, 0.3353675398", \
            "0.38555, 0.3958474866, 0.4477285927, 0.7091175398");
        }
        cell_fall ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.01105, 0.01529014153, 0.03665294995, 0.1442836928", \
            "0.31005, 0.3142901415, 0.33565295, 0.4432836928");
        }
        fall_transition ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.0086, 0.01546499105, 0.05005239516, 0.2243116932", \
            "0.2777, 0.2845649911, 0.3191523952, 0.4934116932");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        when : "!A";
        cell_rise ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.01295, 0.01880543355, 0.0483064547, 0.1969393854", \
            "0.46145, 0.4673054335, 0.4968064547, 0.6454393854");
        }
        rise_transition ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.0118, 0.02209748658, 0.07397859274, 0.3353675398", \
            "0.38555, 0.3958474866, 0.4477285927, 0.7091175398");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        when : "!A";
        cell_fall ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.01105, 0.01529014153, 0.03665294995, 0.1442836928", \
            "0.31005, 0.3142901415, 0.33565295, 0.4432836928");
        }
        fall_transition ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.0086, 0.01546499105, 0.05005239516, 0.2243116932", \
            "0.2777, 0.2845649911, 0.3191523952, 0.4934116932");
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        when : "A";
        cell_fall ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.01105, 0.01529014153, 0.03665294995, 0.1442836928", \
            "0.31005, 0.3142901415, 0.33565295, 0.4432836928");
        }
        fall_transition ("delay_template_2x4") {
          index_1 ("0.005, 1.5");
          index_2 ("0.0005, 0.002519115016, 0.01269188093, 0.06394461564");
          values ("0.0086, 0.01546499105, 0.05005239516, 0.2243116932", \
            "0.2777, 0.2845649911, 0.3191523952, 0.4934116932");
        }
      }
    }
  }
}
