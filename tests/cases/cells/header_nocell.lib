library (unit_typ) {
  time_unit : "1ns";
  slew_derate_from_library : 1;
}
