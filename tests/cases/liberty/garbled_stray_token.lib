library (ogrin_garbled) {
    time_unit : "1ns";
    cell (c) {
        area : 1.0;
        pin (A) {
            direction : input;
            this line is garbage
        }
    }
}
