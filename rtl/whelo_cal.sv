// Calibration of the WHELO ring by successive approximation against CLK32.
// Each trial code is held for a settling wait, then the divided LO is counted over a window of 128 CLK32
// cycles in its own clock domain, and the count crosses back only once the window's fall has been
// acknowledged, so it is static when it is read. A bit is kept while its count is at most TARGET, the code
// whose count lies nearest TARGET is kept at the end, and a stopped LO or PD ends the run with the old code.

`timescale 1ns / 1ps

module whelo_cal #(
    parameter int FLOOR = 64,
    parameter int SETTLE = 5,
    parameter int WINDOW = 128,
    parameter int TIMEOUT = 12
) (
    input  logic       clk32,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pd,
    input  logic       div,
    input  logic [9:0] target,
    output logic [6:0] code,
    output logic       busy,
    output logic       done,
    output logic       range_error,
    output logic       aborted
);

    typedef enum logic [2:0] {IDLE, SETTLE_WAIT, OPEN, CLOSE, DECIDE} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] pd_sync;
    logic       start_last;
    logic [7:0] timer;
    logic       window;
    logic       clear;
    logic       rise_seen;
    logic [1:0] ack_sync;
    logic       ack;
    logic [9:0] measured;
    logic [6:0] kept;
    logic [6:0] trial_bit;
    logic       last_window;
    logic [6:0] saved;
    logic [6:0] best_code;
    logic [9:0] best_error;

    // reset released on CLK32
    always_ff @(posedge clk32 or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // DIV domain: enable synchroniser and counter
    // Both are cleared asynchronously before every window, so a stopped DIV leaves zero behind and never the
    // count of an earlier window. The release is safe because the window is low while clear is high.
    logic       div_reset_n;
    logic [1:0] enable_sync;
    logic [9:0] count;

    assign div_reset_n = rst_n & ~clear;

    always_ff @(posedge div or negedge div_reset_n)
        if (!div_reset_n) begin
            enable_sync <= 2'b00;
            count <= '0;
        end else begin
            enable_sync <= {enable_sync[0], window};
            if (enable_sync[1] && count != '1)
                count <= count + 10'd1;
        end

    // acknowledgement back into CLK32
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) ack_sync <= 2'b00;
        else          ack_sync <= {ack_sync[0], enable_sync[1]};

    assign ack = ack_sync[1];

    // PD synchroniser
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) pd_sync <= 2'b00;
        else          pd_sync <= {pd_sync[0], pd};

    // distance of this window's count from TARGET
    logic [9:0] error;
    logic       nearer;
    logic       keep;
    logic [6:0] kept_next;
    logic [6:0] best_next;

    assign error = (measured > target) ? measured - target : target - measured;
    assign nearer = error <= best_error;
    assign keep = measured <= target;
    assign kept_next = keep ? code : kept;
    assign best_next = nearer ? code : best_code;

    // control
    always_ff @(posedge clk32 or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            start_last <= 1'b0;
            timer <= '0;
            window <= 1'b0;
            clear <= 1'b0;
            rise_seen <= 1'b0;
            measured <= '0;
            kept <= '0;
            trial_bit <= '0;
            last_window <= 1'b0;
            saved <= 7'd64;
            best_code <= 7'd64;
            best_error <= '1;
            code <= 7'd64;
            busy <= 1'b0;
            done <= 1'b0;
            range_error <= 1'b0;
            aborted <= 1'b0;
        end else begin
            start_last <= start;

            if (pd_sync[1] && (busy || (start && !start_last))) begin
                // PD during a run, or a start refused while PD is high
                state <= IDLE;
                window <= 1'b0;
                clear <= 1'b0;
                code <= busy ? saved : code;
                busy <= 1'b0;
                done <= 1'b0;
                range_error <= 1'b0;
                aborted <= 1'b1;
            end else begin
                case (state)
                    IDLE:
                        if (start && !start_last) begin
                            saved <= code;
                            kept <= '0;
                            trial_bit <= 7'b1000000;
                            last_window <= 1'b0;
                            best_error <= '1;
                            code <= 7'b1000000;
                            timer <= '0;
                            clear <= 1'b1;
                            busy <= 1'b1;
                            done <= 1'b0;
                            range_error <= 1'b0;
                            aborted <= 1'b0;
                            state <= SETTLE_WAIT;
                        end

                    // the window opens SETTLE cycles after the code was set
                    SETTLE_WAIT: begin
                        timer <= timer + 8'd1;
                        if (timer == 8'd1)
                            clear <= 1'b0;
                        if (timer == 8'(SETTLE - 1)) begin
                            timer <= '0;
                            window <= 1'b1;
                            rise_seen <= 1'b0;
                            state <= OPEN;
                        end
                    end

                    OPEN: begin
                        timer <= timer + 8'd1;
                        if (ack)
                            rise_seen <= 1'b1;
                        if (timer == 8'(WINDOW - 1)) begin
                            timer <= '0;
                            window <= 1'b0;
                            state <= CLOSE;
                        end
                    end

                    // the count is read once the fall is acknowledged; no rise, or no fall in time, is a stopped LO
                    CLOSE: begin
                        timer <= timer + 8'd1;
                        if (!rise_seen || timer == 8'(TIMEOUT - 1)) begin
                            state <= IDLE;
                            code <= saved;
                            busy <= 1'b0;
                            aborted <= 1'b1;
                        end else if (!ack) begin
                            measured <= count;
                            state <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        timer <= '0;
                        if (measured < 10'(FLOOR)) begin
                            state <= IDLE;
                            code <= saved;
                            busy <= 1'b0;
                            aborted <= 1'b1;
                        end else begin
                            best_code <= best_next;
                            if (nearer)
                                best_error <= error;
                            kept <= kept_next;

                            if (last_window) begin
                                // code 0 counted again after every bit was dropped
                                state <= IDLE;
                                code <= best_next;
                                busy <= 1'b0;
                                done <= 1'b1;
                                range_error <= measured > target;
                            end else if (trial_bit[0] && kept_next == '0) begin
                                last_window <= 1'b1;
                                code <= '0;
                                clear <= 1'b1;
                                state <= SETTLE_WAIT;
                            end else if (trial_bit[0]) begin
                                state <= IDLE;
                                code <= best_next;
                                busy <= 1'b0;
                                done <= 1'b1;
                                range_error <= kept_next == 7'd127 && measured < target;
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                code <= kept_next | (trial_bit >> 1);
                                clear <= 1'b1;
                                state <= SETTLE_WAIT;
                            end
                        end
                    end

                    default:
                        state <= IDLE;
                endcase
            end
        end

endmodule
