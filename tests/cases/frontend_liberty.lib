/* Liberty of frontend_ss16 for tests/test_frontend_liberty.py, written by hand with the figures of the
   tt_025C_3v30 Liberty. SEL's capacitances differ from V_SENSOR's, so a read from the wrong pin shows. */
library ("edgetherm_hv__tt_025C_3v30") {
  delay_model : "table_lookup";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 3.3;
  cell ("edgetherm_hv__frontend_ss16") {
    area : 60.5616;
    cell_leakage_power : 0.0061827;
    leakage_power () {
      value : 0.0120244;
      when : "!SEL";
    }
    leakage_power () {
      value : 0.000341002;
      when : "SEL";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("SEL") {
      direction : "input";
      capacitance : 0.00432238;
      rise_capacitance : 0.00432509;
      fall_capacitance : 0.00431967;
    }
    pin ("V_SENSOR") {
      direction : "inout";
      is_analog : true;
      capacitance : 0.0087645;
      rise_capacitance : 0.0087763;
      fall_capacitance : 0.0087527;
    }
  }
}
