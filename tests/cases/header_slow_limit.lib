library ("header_skewed") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 3.0;
  input_threshold_pct_fall : 60.0;
  input_threshold_pct_rise : 40.0;
  output_threshold_pct_fall : 65.0;
  output_threshold_pct_rise : 30.0;
  slew_derate_from_library : 0.8;
  slew_lower_threshold_pct_fall : 25.0;
  slew_lower_threshold_pct_rise : 10.0;
  slew_upper_threshold_pct_fall : 75.0;
  slew_upper_threshold_pct_rise : 70.0;
  cell ("case_cell") {
    slew_lower_threshold_pct_rise : 30.0;
    area : 1.0;
  }
}
