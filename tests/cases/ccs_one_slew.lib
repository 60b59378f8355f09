/* ==============================================================================
   ccs_one_slew.lib    CCS rise group with vectors at one slew only
   ============================================================================== */
library (ccs_small) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  output_current_template (ccs_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        output_current_rise () {
          vector (ccs_template) {
            reference_time : 0.03;
            index_1 ("0.02");
            index_2 ("0.001");
            index_3 ("0.031, 0.04, 0.055");
            values ("1.5, 120, 4");
          }
          vector (ccs_template) {
            reference_time : 0.03;
            index_1 ("0.02");
            index_2 ("0.01");
            index_3 ("0.032, 0.06, 0.11");
            values ("2, 150, 6");
          }
        }
        output_current_fall () {
          vector (ccs_template) {
            reference_time : 0.03;
            index_1 ("0.02");
            index_2 ("0.001");
            index_3 ("0.03, 0.038, 0.05");
            values ("-2, -140, -5");
          }
          vector (ccs_template) {
            reference_time : 0.03;
            index_1 ("0.02");
            index_2 ("0.01");
            index_3 ("0.031, 0.055, 0.1");
            values ("-2.5, -170, -6");
          }
          vector (ccs_template) {
            reference_time : 0.07;
            index_1 ("0.1");
            index_2 ("0.001");
            index_3 ("0.06, 0.085, 0.115");
            values ("3, -100, -4");
          }
          vector (ccs_template) {
            reference_time : 0.07;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.064, 0.105, 0.19");
            values ("-3, -130, -8");
          }
        }
      }
    }
  }
}
