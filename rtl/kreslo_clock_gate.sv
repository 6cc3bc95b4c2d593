// Kreslo clock gate

`timescale 1ns / 1ps

module kreslo_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 u_lgcp (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (enable)
    );
`else
    // latch open while the clock is low
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gclk = clk & enable_latched;
`endif

endmodule
