// Kreslo sequencer reset test

`timescale 1ns / 1ps

module kreslo_seq_reset_tb;

    localparam real Period = 20.0;
    localparam int  Cycles = 400;

    logic clk, rst_n, en, pg;
    logic bias_en, clamp_n, ready, timeout;
    bit   clock_on = 0;

    int unknown_outputs = 0;
    int samples = 0;

    kreslo_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .pg      (pg),
        .bias_en (bias_en),
        .clamp_n (clamp_n),
        .ready   (ready),
        .timeout (timeout)
    );

    always #(Period / 2) if (clock_on) clk = ~clk;

    // Count each output that is ever X or Z within one case
    task automatic sample(inout logic [3:0] seen, input string where);
        logic [3:0] now = {bias_en, clamp_n, ready, timeout};
        string names[4] = '{"timeout", "ready", "clamp_n", "bias_en"};
        samples++;
        for (int index = 0; index < 4; index++) begin
            if ((now[index] === 1'bx || now[index] === 1'bz) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown_outputs++;
                $display("FAIL: %s, %s is %b", where, names[index], now[index]);
            end
        end
    endtask

    task automatic run_case(logic en_level, logic pg_level, bit wake_after);
        logic [3:0] seen = 4'b0000;
        if (wake_after)
            $display("case: en=%b pg=%b at reset, en raised after release", en_level, pg_level);
        else
            $display("case: en=%b pg=%b at reset", en_level, pg_level);

        // Drive every input unknown, clock included
        clock_on = 0;
        clk   = 1'bx;
        rst_n = 1'bx;
        en    = 1'bx;
        pg    = 1'bx;
        #(3 * Period);

        // Define the inputs with reset asserted
        clk   = 1'b0;
        rst_n = 1'b0;
        en    = en_level;
        pg    = pg_level;
        #1;
        sample(seen, "reset asserted");
        clock_on = 1;
        repeat (4) begin
            @(posedge clk);
            #(Period - 1.0);
            sample(seen, "in reset");
        end

        // Release reset between edges and run
        #(Period / 3);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < Cycles; cycle++) begin
            if (wake_after && cycle == 10)
                en = 1'b1;
            if (wake_after && cycle == 100)
                pg = 1'b1;
            @(posedge clk);
            #(Period - 1.0);
            sample(seen, $sformatf("cycle %0d after release", cycle));
        end
    endtask

    initial begin
        $display("seq reset test: %0d cycles a case", Cycles);
        run_case(0, 0, 0);
        run_case(0, 1, 0);
        run_case(1, 0, 0);
        run_case(1, 1, 0);
        run_case(0, 0, 1);
        $display("seq reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
