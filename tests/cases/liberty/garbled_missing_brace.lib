library (ogrin_garbled) {
    time_unit : "1ns";
    cell (c) {
        area : 1.0;
        pin (A) {
            direction : input;
            capacitance : 0.001;
        pin (Y) {
            direction : output;
        }
    }
}
