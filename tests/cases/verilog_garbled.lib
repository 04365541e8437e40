library ("verilog_garbled") {
    cell ("edra_inv_1") {
        area : 4.7952;
        pin ("Y") {
            direction : "output"
            function : "!A";
        }
    }
}
