/* Liberty of conb_1 for tests/test_conb_liberty.py, written by hand with the figures of the tt_025C_3v30
   Liberty, beside inv_1's leakage states so that a read of the wrong cell shows. */
library ("edgetherm_hv__tt_025C_3v30") {
  delay_model : "table_lookup";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  nom_voltage : 3.3;
  cell ("edgetherm_hv__conb_1") {
    area : 5.8608;
    cell_leakage_power : 0;
    leakage_power () {
      value : 0;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("HI") {
      direction : "output";
      function : "1";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
    }
  }
  cell ("edgetherm_hv__inv_1") {
    area : 5.8608;
    cell_leakage_power : 0.00593454;
    leakage_power () {
      value : 0.0118377;
      when : "!A";
    }
    leakage_power () {
      value : 3.13707e-05;
      when : "A";
    }
  }
}
