/* Liberty case for tests/test_pass_capacitance.py: the pins of kawa_xor2tg_1 at typ_1p20V_25C, without tables */
library (kawa_case_pass_capacitance) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (kawa_xor2tg_1) {
    area : 10.8864;
    pin (Y) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.017;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0197823;
      rise_capacitance : 0.0264177;
      fall_capacitance : 0.0131469;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0228084;
      rise_capacitance : 0.0227966;
      fall_capacitance : 0.0228202;
    }
  }
}
