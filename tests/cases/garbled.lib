library (tiny) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.0;
  power_lut_template (energy_by_slew) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15";
  }
  cell (tiny_dff) {
    area : 10;
    cell_leakage_power : 2.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
      internal_power () {
        rise_power (energy_by_slew) {
          index_1 ("0.05, 0.15";
          values ("0.010, 0.030");
        }
        fall_power 