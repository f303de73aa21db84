library (ogrin_garbled) {
    cell (c) {
        pin (A) {
            direction : input;
        }
        }
        pin (Y) {
            direction : output;
        }
    }
}
