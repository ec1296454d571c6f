library ("garbled_header") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf"
  input_threshold_pct_rise : 50;
  cell ("garbled_inv") {
    area : 1;
  }
}
