library (cases) {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        pin ("HI") {
            direction : "output";
        }
        pin ("LO") {
            direction : "output";
        }
    }
}
