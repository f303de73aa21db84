// Two inferred latches of opposite enable and one clock gate for the Yosys mapping check.
module latches (
    input  wire clock,
    input  wire clock_enable,
    input  wire open_high,
    input  wire open_low_n,
    input  wire data_high,
    input  wire data_low,
    output reg  held_high,
    output reg  held_low,
    output wire gated_clock
);

    // LATCHES
    always @*
        if (open_high)
            held_high = data_high;

    always @*
        if (!open_low_n)
            held_low = data_low;

    // CLOCK GATE
    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clock),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );

endmodule
