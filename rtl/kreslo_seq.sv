// Kreslo wake-up sequencer

`timescale 1ns / 1ps

module kreslo_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic pg,
    output logic bias_en,
    output logic clamp_n,
    output logic ready,
    output logic timeout
);

    // TIMEOUT rises 267 clock edges after en (269 on the first wake-up after reset), 5.34 us at
    // 50 MHz and beyond the 5 us wake-up limit, so a wake-up that meets the limit never raises it,
    // even with the clock 6 % fast.
    localparam int SettleCycles  = 64;
    localparam int TimeoutCycles = 200;
    localparam int PgHighCycles  = 4;
    localparam int PgLowCycles   = 128;

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        SETTLE  = 3'd1,
        RELEASE = 3'd2,
        WAIT_PG = 3'd3,
        READY   = 3'd4
    } state_t;

    state_t      state, state_next;
    logic [7:0]  count, count_next;
    logic [1:0]  pg_high, pg_high_next;
    logic        armed, armed_next;
    logic        timeout_next;
    logic [1:0]  rst_sync;
    logic [1:0]  en_sync;
    logic [1:0]  pg_sync;
    logic        rst_int_n;
    logic        en_s;
    logic        pg_s;
    logic        clock_enable;
    logic        gclk;

    // Gate every flop's clock
    // The enable also holds while the en synchroniser is not empty, so a short en pulse cannot
    // leave a stale 1 in it with the clock stopped and upset the state register on the next wake.
    assign clock_enable = en || (state != OFF) || (en_sync != 2'b00);

    kreslo_clock_gate u_clock_gate (
        .clk    (clk),
        .enable (clock_enable),
        .gclk   (gclk)
    );

    // Release reset on the gated clock
    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_int_n = rst_sync[1];

    // Synchronise en and pg
    always_ff @(posedge gclk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            en_sync <= 2'b00;
            pg_sync <= 2'b00;
        end else begin
            en_sync <= {en_sync[0], en};
            pg_sync <= {pg_sync[0], pg};
        end
    end

    assign en_s = en_sync[1];
    assign pg_s = pg_sync[1];

    // Next state
    always_comb begin
        state_next   = state;
        count_next   = count;
        pg_high_next = 2'd0;
        armed_next   = armed;
        timeout_next = timeout;

        case (state)
            OFF: begin
                count_next = 8'd0;
                armed_next = 1'b0;
                if (en_s)
                    state_next = SETTLE;
            end

            SETTLE: begin
                count_next = count + 8'd1;
                if (count == 8'(SettleCycles - 1)) begin
                    state_next = RELEASE;
                    count_next = 8'd0;
                    armed_next = 1'b1;
                end
            end

            RELEASE: begin
                count_next = count + 8'd1;
                state_next = WAIT_PG;
            end

            WAIT_PG: begin
                if (armed)
                    count_next = count + 8'd1;
                if (pg_s)
                    pg_high_next = pg_high + 2'd1;
                if (pg_s && pg_high == 2'(PgHighCycles - 1)) begin
                    state_next = READY;
                    count_next = 8'd0;
                    armed_next = 1'b0;
                end else if (armed && count == 8'(TimeoutCycles - 1)) begin
                    timeout_next = 1'b1;
                    armed_next   = 1'b0;
                end
            end

            READY: begin
                count_next = pg_s ? 8'd0 : count + 8'd1;
                if (!pg_s && count == 8'(PgLowCycles - 1)) begin
                    state_next = WAIT_PG;
                    count_next = 8'd0;
                end
            end

            default: state_next = OFF;
        endcase

        // Clamp on en low from any state
        if (!en_s) begin
            state_next   = OFF;
            count_next   = 8'd0;
            pg_high_next = 2'd0;
            armed_next   = 1'b0;
            timeout_next = 1'b0;
        end
    end

    // Register state and outputs
    always_ff @(posedge gclk or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state   <= OFF;
            count   <= 8'd0;
            pg_high <= 2'd0;
            armed   <= 1'b0;
            bias_en <= 1'b0;
            clamp_n <= 1'b0;
            ready   <= 1'b0;
            timeout <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            pg_high <= pg_high_next;
            armed   <= armed_next;
            bias_en <= (state_next != OFF);
            clamp_n <= (state_next == RELEASE) || (state_next == WAIT_PG) || (state_next == READY);
            ready   <= (state_next == READY);
            timeout <= timeout_next;
        end
    end

endmodule
