library ("warning") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  cell ("warning_buf") {
    area : 1;
    pin ("A") {
      direction : sideways;
      capacitance : 0.001;
    }
    pin ("Y") {
      direction : output;
      function : "A";
    }
  }
}
