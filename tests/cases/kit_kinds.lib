library ("case_kinds") {
    time_unit : "1ns";
    cell ("case_latch") {
        area : 1.0000000000;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("M0") {
            direction : "internal";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("case_garbled") {
        pin ("A") {
            direction "input";
        }
    }
    cell ("case_open") {
        pin ("A") {
            direction : "input";
        }
