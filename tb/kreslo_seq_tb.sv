// Kreslo sequencer self-checking testbench

`timescale 1ns / 1ps

module kreslo_seq_tb;

    localparam real Period     = 20.0;
    localparam int  Seed       = 20240611;
    localparam int  Episodes   = 400;
    localparam int  ShownFails = 20;

    // Timeout counts from clamp release, and from en on a first wake-up after reset, which also
    // clocks the reset release's two flops
    localparam int  TimeoutCycles = 200;
    localparam int  EnToTimeout   = 2 + 3 + 64 + TimeoutCycles;

    // Model phases and output positions
    localparam int OFF = 0, SETTLE = 1, RELEASE = 2, WAIT_PG = 3, READY = 4;
    localparam int BiasEnOut = 0, ClampNOut = 1, ReadyOut = 2, TimeoutOut = 3;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b0;
    logic pg    = 1'b0;

    logic bias_en, clamp_n, ready, timeout;
    logic model_bias_en, model_clamp_n, model_ready, model_timeout;

    int failures = 0;
    int checks   = 0;
    int seed     = Seed;
    int cycle    = 0;

    // Coverage of the model's phases and events
    int entered[5];
    int timeouts      = 0;
    int ready_losses  = 0;
    int late_ready    = 0;
    int resets_in[5];
    int en_falls_in[5];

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

    kreslo_seq_model model (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .pg      (pg),
        .bias_en (model_bias_en),
        .clamp_n (model_clamp_n),
        .ready   (model_ready),
        .timeout (model_timeout)
    );

    always #(Period / 2) clk = ~clk;

    always @(posedge clk) cycle <= cycle + 1;

    // Compare the outputs once a cycle, just before the rising edge
    always @(posedge clk) begin
        #(Period - 1.0);
        compare("cycle");
    end

    function automatic string outputs(logic b, logic c, logic r, logic t);
        return $sformatf("bias_en=%b clamp_n=%b ready=%b timeout=%b", b, c, r, t);
    endfunction

    function automatic void fail(string message);
        failures = failures + 1;
        if (failures <= ShownFails)
            $display("FAIL at %0t ns, cycle %0d: %s", $time, cycle, message);
    endfunction

    function automatic void compare(string where);
        checks = checks + 1;
        if ({bias_en, clamp_n, ready, timeout} !== {model_bias_en, model_clamp_n, model_ready, model_timeout})
            fail($sformatf("%s, en=%b pg=%b rst_n=%b, design %s, model %s", where, en, pg, rst_n,
                           outputs(bias_en, clamp_n, ready, timeout),
                           outputs(model_bias_en, model_clamp_n, model_ready, model_timeout)));
    endfunction

    // Record what the model went through
    int last_phase = 0;
    bit last_timeout = 0;
    always @(posedge clk) begin
        #1;
        if (int'(model.phase) != last_phase) begin
            entered[int'(model.phase)]++;
            if (last_phase == READY && int'(model.phase) == WAIT_PG)
                ready_losses++;
            if (int'(model.phase) == READY && model.timed_out)
                late_ready++;
        end
        if (model.timed_out && !last_timeout)
            timeouts++;
        last_phase   = int'(model.phase);
        last_timeout = model.timed_out;
    end

    // Draw from the fixed seed
    function automatic int pick(int low, int high);
        int value = $random(seed) & 32'h7fff_ffff;
        return low + value % (high - low + 1);
    endfunction

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // Change inputs between edges, never on one
    task automatic after_edge(real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic at_random_offset();
        after_edge(pick(2, 180) / 10.0);
    endtask

    task automatic set_en(logic value);
        at_random_offset();
        if (value == 0 && en == 1)
            en_falls_in[int'(model.phase)]++;
        en = value;
    endtask

    task automatic set_pg(logic value);
        at_random_offset();
        pg = value;
    endtask

    task automatic assert_reset();
        at_random_offset();
        assert_reset_now();
    endtask

    task automatic assert_reset_now();
        resets_in[int'(model.phase)]++;
        rst_n = 1'b0;
        #0.5;
        compare("reset asserted");
        if ({bias_en, clamp_n, ready, timeout} !== 4'b0000)
            fail($sformatf("outputs not cleared by reset, %s", outputs(bias_en, clamp_n, ready, timeout)));
    endtask

    task automatic release_reset();
        at_random_offset();
        rst_n = 1'b1;
    endtask

    task automatic reset_and_idle();
        assert_reset();
        en = 1'b0;
        pg = 1'b0;
        cycles(3);
        release_reset();
        cycles(3);
    endtask

    task automatic wait_phase(int phase, int limit);
        int waited = 0;
        while (int'(model.phase) != phase && waited < limit) begin
            @(posedge clk);
            #1;
            waited++;
        end
        if (int'(model.phase) != phase)
            fail($sformatf("model never reached phase %0d in %0d cycles", phase, limit));
    endtask

    // Count cycles from one output's rise to another's, against the specification's numbers
    function automatic logic output_bit(int index);
        return {bias_en, clamp_n, ready, timeout} >> (3 - index);
    endfunction

    task automatic expect_cycles(string name, int from_output, int to_output, int expected);
        int counted = 1;
        while (output_bit(from_output) !== 1'b1) begin
            @(posedge clk);
            #1;
        end
        @(posedge clk);
        #1;
        while (output_bit(to_output) !== 1'b1 && counted < 1000) begin
            counted++;
            @(posedge clk);
            #1;
        end
        if (counted != expected)
            fail($sformatf("%s took %0d cycles, expected %0d", name, counted, expected));
        else
            $display("check: %s took %0d cycles", name, counted);
    endtask

    // Directed: a normal wake-up
    task automatic normal_wakeup();
        $display("case: normal wake-up");
        reset_and_idle();
        set_en(1);
        expect_cycles("settle count from bias_en to clamp_n", BiasEnOut, ClampNOut, 64);
        cycles(20);
        set_pg(1);
        wait_phase(READY, 20);
        cycles(50);
        if (ready !== 1'b1 || timeout !== 1'b0)
            fail("normal wake-up did not end in READY without timeout");
        set_en(0);
        cycles(10);
    endtask

    // Directed: en falls at each cycle around the wake-up, so that every phase sees it
    task automatic en_falls_everywhere();
        $display("case: en falling in every state");
        for (int delay = 0; delay < 80; delay++) begin
            reset_and_idle();
            set_en(1);
            cycles(delay);
            set_en(0);
            cycles(6);
        end
        foreach (entered[phase]) begin
            reset_and_idle();
            set_en(1);
            if (phase == WAIT_PG || phase == READY) begin
                wait_phase(WAIT_PG, 100);
                if (phase == READY)
                    set_pg(1);
            end
            wait_phase(phase, 200);
            en_falls_in[int'(model.phase)]++;
            #(pick(1, 170) / 10.0);
            en = 1'b0;
            cycles(2);
            after_edge(1.0);
            if ({bias_en, clamp_n, ready, timeout} !== 4'b0000)
                fail($sformatf("outputs not clamped on the third edge after en fell in phase %0d", phase));
            set_pg(0);
            cycles(4);
        end

        // en falls after a timeout, which must clear it
        reset_and_idle();
        set_en(1);
        cycles(EnToTimeout + 10);
        if (timeout !== 1'b1)
            fail("no timeout before en fell");
        set_en(0);
        cycles(6);
        if (timeout !== 1'b0)
            fail("timeout not cleared by en falling");
    endtask

    // Directed: short en pulses from OFF, then a full wake-up
    task automatic short_en_pulses();
        $display("case: short en pulses");
        for (int width = 1; width <= 40; width++) begin
            reset_and_idle();
            set_en(1);
            cycles(10);
            set_en(0);
            cycles(8);
            at_random_offset();
            en = 1'b1;
            #(width * Period / 8.0);
            en = 1'b0;
            cycles(8);
            set_en(1);
            cycles(80);
            set_en(0);
            cycles(6);
        end
    endtask

    // Directed: pg never rises, then rises late
    task automatic pg_never_rises();
        int en_cycle;
        $display("case: pg never rises");
        reset_and_idle();
        set_en(1);
        en_cycle = cycle;
        expect_cycles("timeout from clamp_n", ClampNOut, TimeoutOut, TimeoutCycles);
        if (cycle - en_cycle != EnToTimeout)
            fail($sformatf("timeout from en took %0d cycles, expected %0d", cycle - en_cycle, EnToTimeout));
        else
            $display("check: timeout from en took %0d cycles", cycle - en_cycle);
        cycles(100);
        if (timeout !== 1'b1 || ready !== 1'b0)
            fail("timeout not held while pg stays low");
        set_pg(1);
        cycles(10);
        if (ready !== 1'b1 || timeout !== 1'b1)
            fail("a late pg did not raise ready with timeout still set");
        set_en(0);
        set_pg(0);
        cycles(6);
    endtask

    // Directed: pg falls in READY for less, exactly and more than the filter
    task automatic pg_loss_in_ready();
        int widths[5] = '{1, 127, 128, 129, 300};
        $display("case: pg falling in READY");
        foreach (widths[index]) begin
            reset_and_idle();
            set_en(1);
            wait_phase(WAIT_PG, 100);
            set_pg(1);
            wait_phase(READY, 20);
            cycles(10);
            after_edge(5.0);
            pg = 1'b0;
            cycles(widths[index]);
            #5.0;
            pg = 1'b1;
            cycles(3);
            after_edge(1.0);
            if ((widths[index] < 128) != (ready === 1'b1))
                fail($sformatf("pg low for %0d cycles left ready at %b", widths[index], ready));
            else if (ready)
                $display("check: pg low for %0d cycles, ready held", widths[index]);
            else
                $display("check: pg low for %0d cycles, ready dropped", widths[index]);
            wait_phase(READY, 20);
            if (timeout !== 1'b0)
                fail("pg loss in READY raised timeout");
            set_en(0);
            set_pg(0);
            cycles(6);
        end

        // pg lost for good after READY gets no new timeout
        reset_and_idle();
        set_en(1);
        wait_phase(WAIT_PG, 100);
        set_pg(1);
        wait_phase(READY, 20);
        set_pg(0);
        cycles(400);
        if (ready !== 1'b0 || timeout !== 1'b0)
            fail("pg lost after READY left ready high or raised timeout");
        set_en(0);
        cycles(6);
    endtask

    // Directed: reset asserted in every phase, with en high and low at the release
    task automatic reset_everywhere();
        $display("case: reset in every state");
        for (int delay = 0; delay < EnToTimeout + 30; delay += 3) begin
            reset_and_idle();
            set_en(1);
            if (delay > 100)
                set_pg(delay % 2);
            cycles(delay);
            assert_reset();
            cycles(pick(0, 3));
            if (pick(0, 1))
                en = 1'b0;
            release_reset();
            cycles(pick(0, 4));
            set_en(1);
            set_pg(1);
            cycles(90);
            set_en(0);
            set_pg(0);
            cycles(6);
        end

        // Reset inside each phase, RELEASE included
        foreach (entered[phase]) begin
            reset_and_idle();
            set_en(1);
            if (phase == READY) begin
                wait_phase(WAIT_PG, 100);
                set_pg(1);
            end
            wait_phase(phase, 300);
            #(pick(1, 170) / 10.0);
            assert_reset_now();
            cycles(2);
            release_reset();
            cycles(90);
            set_en(0);
            set_pg(0);
            cycles(6);
        end
    endtask

    // Random en, pg and reset with durations around every filter and count
    function automatic int random_length();
        case (pick(0, 5))
            0: return pick(1, 6);
            1: return pick(60, 70);
            2: return pick(120, 136);
            3: return pick(TimeoutCycles - 5, TimeoutCycles + 10);
            default: return pick(1, 400);
        endcase
    endfunction

    task automatic random_episodes();
        int length, until_en, until_pg, until_reset;
        $display("case: %0d random episodes, seed %0d", Episodes, Seed);
        for (int episode = 0; episode < Episodes; episode++) begin
            length = pick(50, 900);
            until_en = random_length();
            until_pg = random_length();
            until_reset = pick(0, 3) == 0 ? random_length() : 1000000;
            for (int step = 0; step < length; step++) begin
                @(posedge clk);
                #(pick(2, 180) / 10.0);
                if (--until_en <= 0) begin
                    if (en == 1 && rst_n == 1)
                        en_falls_in[int'(model.phase)]++;
                    en = ~en;
                    until_en = random_length();
                end
                if (--until_pg <= 0) begin
                    pg = ~pg;
                    until_pg = random_length();
                end
                if (--until_reset <= 0) begin
                    if (rst_n) begin
                        resets_in[int'(model.phase)]++;
                        rst_n = 1'b0;
                        #0.5;
                        compare("reset asserted");
                    end else begin
                        rst_n = 1'b1;
                    end
                    until_reset = rst_n ? (pick(0, 3) == 0 ? random_length() : 1000000) : pick(1, 5);
                end
            end
        end
    endtask

    // Fail any stimulus that never happened
    task automatic require(string what, int count);
        $display("coverage: %s %0d", what, count);
        if (count == 0)
            fail($sformatf("stimulus never reached: %s", what));
    endtask

    initial begin
        $display("seq bench: seed %0d, period %.1f ns", Seed, Period);
        normal_wakeup();
        en_falls_everywhere();
        short_en_pulses();
        pg_never_rises();
        pg_loss_in_ready();
        reset_everywhere();
        random_episodes();

        require("SETTLE entered", entered[SETTLE]);
        require("RELEASE entered", entered[RELEASE]);
        require("WAIT_PG entered", entered[WAIT_PG]);
        require("READY entered", entered[READY]);
        require("timeouts", timeouts);
        require("READY after a timeout", late_ready);
        require("ready lost to pg", ready_losses);
        foreach (en_falls_in[phase]) begin
            if (phase != OFF) begin
                require($sformatf("en falls in phase %0d", phase), en_falls_in[phase]);
                require($sformatf("resets in phase %0d", phase), resets_in[phase]);
            end
        end

        $display("seq bench: %0d cycles, %0d comparisons", cycle, checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
