library (unit_typ) {
  time_unit : "1ns";
  lu_table_template (delay_3x2) {
    index_1 ("0.01, 0.1, 1");
  cell (unit_inv_1) {
    area : 1;
  }
