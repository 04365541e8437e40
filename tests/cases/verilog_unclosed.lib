library ("verilog_unclosed") {
    cell ("edra_inv_1") {
        area : 4.7952;
