// Kreslo sequencer reference model

`timescale 1ns / 1ps

module kreslo_seq_model (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic pg,
    output logic bias_en,
    output logic clamp_n,
    output logic ready,
    output logic timeout
);

    localparam int SettleCycles  = 64;
    localparam int TimeoutCycles = 200;
    localparam int PgHighCycles  = 4;
    localparam int PgLowCycles   = 128;

    typedef enum {OFF, SETTLE, RELEASE, WAIT_PG, READY} phase_t;

    phase_t     phase;
    logic [1:0] en_stages;
    logic [1:0] pg_stages;
    int         reset_edges;
    int         settled;
    int         since_release;
    bit         watching;
    int         pg_high_run;
    int         pg_low_run;
    bit         timed_out;
    bit         en_seen;
    bit         pg_seen;

    // Derive the outputs from the phase
    assign bias_en = (phase != OFF);
    assign clamp_n = (phase == RELEASE) || (phase == WAIT_PG) || (phase == READY);
    assign ready   = (phase == READY);
    assign timeout = timed_out;

    // Gate the clock when asleep
    // The clock also runs until the en synchroniser drains. Gated on en and the phase alone, a
    // short en pulse would leave a stale 1 in the synchroniser that shortens a later wake-up.
    function automatic bit clock_runs();
        return en || (phase != OFF) || (en_stages != 2'b00);
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         = OFF;
            en_stages     = 2'b00;
            pg_stages     = 2'b00;
            reset_edges   = 2;
            settled       = 0;
            since_release = 0;
            watching      = 0;
            pg_high_run   = 0;
            pg_low_run    = 0;
            timed_out     = 0;
        end else if (clock_runs()) begin
            if (reset_edges > 0) begin
                // Hold the rest in reset while the release passes its two flops
                reset_edges = reset_edges - 1;
            end else begin
                step();
            end
        end
    end

    task automatic step();
        // Take the synchronised inputs, then shift the synchronisers
        en_seen   = en_stages[1];
        pg_seen   = pg_stages[1];
        en_stages = {en_stages[0], en};
        pg_stages = {pg_stages[0], pg};

        if (!en_seen) begin
            phase     = OFF;
            watching  = 0;
            timed_out = 0;
            return;
        end

        case (phase)
            OFF: begin
                phase   = SETTLE;
                settled = 0;
            end

            SETTLE: begin
                settled = settled + 1;
                if (settled == SettleCycles) begin
                    phase         = RELEASE;
                    since_release = 0;
                    watching      = 1;
                end
            end

            RELEASE: begin
                since_release = since_release + 1;
                phase         = WAIT_PG;
                pg_high_run   = 0;
            end

            WAIT_PG: begin
                if (watching)
                    since_release = since_release + 1;
                pg_high_run = pg_seen ? pg_high_run + 1 : 0;
                if (pg_high_run == PgHighCycles) begin
                    phase      = READY;
                    watching   = 0;
                    pg_low_run = 0;
                end else if (watching && since_release == TimeoutCycles) begin
                    timed_out = 1;
                    watching  = 0;
                end
            end

            READY: begin
                pg_low_run = pg_seen ? 0 : pg_low_run + 1;
                if (pg_low_run == PgLowCycles) begin
                    phase       = WAIT_PG;
                    pg_high_run = 0;
                end
            end
        endcase
    endtask

endmodule
