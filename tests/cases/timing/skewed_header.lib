library ("skewed_header") {
  delay_model : "table_lookup";
  time_unit : "1ps";
  voltage_unit : "1mV";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1ohm";
  capacitive_load_unit (1, "ff");
  default_operating_conditions : "typical";
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 45;
  output_threshold_pct_fall : 55;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.8;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1500;
  voltage_map ("VPWR", 1500);
  voltage_map ("VPB", 1500);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("typical") {
    process : 1;
    temperature : 27;
    voltage : 1500;
  }
}
