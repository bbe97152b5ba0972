/* The switch inverter of char_switch.spice, its tables from ln2 RC and ln4 RC with 10 kohm up and 4 kohm down */
library (kawa_case_switch_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.09");
    index_2 ("0.018, 0.022");
  }
  cell (kawa_case_switch) {
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.018;
      max_capacitance : 0.022;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.018, 0.022");
          values ("0.124766, 0.152492", "0.124766, 0.152492");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.018, 0.022");
          values ("0.249533, 0.304985", "0.249533, 0.304985");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.018, 0.022");
          values ("0.049907, 0.060997", "0.049907, 0.060997");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.09");
          index_2 ("0.018, 0.022");
          values ("0.099813, 0.121994", "0.099813, 0.121994");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
  }
}
