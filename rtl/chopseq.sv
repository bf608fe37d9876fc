// ports are unsigned because OpenSTA rejects a signed top-level port. adc_data, result and
// offset are two's complement, and result and offset carry one fractional bit.
module chopseq #(
    parameter int ADC_WIDTH = 16,
    parameter int SUM_WIDTH = ADC_WIDTH + 10,
    parameter int OFFSET_COUNT = 3,
    parameter int WAIT_FLOOR = 640,
    parameter int ADC_TIMEOUT = 256
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [7:0]           cfg_period,
    input  logic [7:0]           cfg_wait,
    input  logic [7:0]           cfg_wake,
    input  logic [8:0]           cfg_pairs,
    input  logic                 adc_valid,
    input  logic [ADC_WIDTH-1:0] adc_data,
    output logic                 pd,
    output logic                 chop,
    output logic                 adc_start,
    output logic [SUM_WIDTH-1:0] result,
    output logic [SUM_WIDTH-1:0] offset,
    output logic                 done,
    output logic                 error
);

    typedef enum logic [2:0] {
        IDLE,
        CHECK,
        ARM,
        SETTLE,
        CONVERT,
        TOGGLE,
        NEXT_PAIR,
        FINISH
    } state_t;

    localparam int CYCLE_WIDTH = $clog2(WAIT_FLOOR);

    state_t state;
    logic start_last;
    logic [7:0] period;
    logic [7:0] wait_periods;
    logic [7:0] wake_periods;
    logic [7:0] pairs_left;
    logic second;

    logic [7:0] phase;
    logic [7:0] periods_left;
    logic [CYCLE_WIDTH-1:0] cycles;

    logic [ADC_WIDTH-1:0] held;
    logic adding;
    logic fresh;
    logic carry_result;
    logic carry_offset;

    // request
    logic request;
    assign request = start && !start_last && state == IDLE;

    logic accept;
    assign accept = state == CONVERT && adc_valid;

    logic bad_config;
    assign bad_config = cfg_pairs == 9'd0 || cfg_pairs[8]
                     || cfg_period <= 8'(OFFSET_COUNT)
                     || cfg_wait == 8'd0 || cfg_wake == 8'd0;

    // phase runs from 1 to the period, so the wrap needs no subtraction
    logic boundary;
    logic period_end;
    assign boundary = phase == 8'(OFFSET_COUNT + 1);
    assign period_end = phase == period;

    // waits
    logic floor_met;
    logic wait_over;
    logic timed_out;
    assign floor_met = cycles == CYCLE_WIDTH'(WAIT_FLOOR - 1);
    assign wait_over = boundary && periods_left <= 8'd1 && floor_met;
    assign timed_out = cycles == CYCLE_WIDTH'(ADC_TIMEOUT - 1);

    // bit-serial sums, least significant bit first. D1 enters the result inverted with a carry in
    // of one. the register rotates back into place after SUM_WIDTH cycles.
    logic held_bit;
    logic result_bit;
    logic offset_bit;
    logic result_sum;
    logic offset_sum;
    assign held_bit = held[0];
    assign result_bit = result[0] && !fresh;
    assign offset_bit = offset[0] && !fresh;
    assign result_sum = result_bit ^ (held_bit ^ chop) ^ carry_result;
    assign offset_sum = offset_bit ^ held_bit ^ carry_offset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
        end else begin
            start_last <= start;
        end
    end

    // configuration
    always_ff @(posedge clk) begin
        if (request) begin
            period <= cfg_period;
            wait_periods <= cfg_wait;
            wake_periods <= cfg_wake;
            pairs_left <= cfg_pairs[7:0];
        end else if (accept && second) begin
            pairs_left <= pairs_left - 8'd1;
        end
    end

    always_ff @(posedge clk) begin
        if (request || period_end) begin
            phase <= 8'd1;
        end else begin
            phase <= phase + 8'd1;
        end
    end

    // serial adder
    logic last_bit;
    assign last_bit = cycles == CYCLE_WIDTH'(SUM_WIDTH - 1);

    always_ff @(posedge clk) begin
        if (accept) begin
            held <= adc_data;
            carry_result <= chop;
            carry_offset <= 1'b0;
        end else if (adding) begin
            held <= {held[ADC_WIDTH-1], held[ADC_WIDTH-1:1]};
            carry_result <= (result_bit & (held_bit ^ chop))
                          | (carry_result & (result_bit ^ held_bit ^ chop));
            carry_offset <= (offset_bit & held_bit) | (carry_offset & (offset_bit ^ held_bit));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= '0;
            offset <= '0;
            adding <= 1'b0;
            fresh <= 1'b0;
        end else if (accept) begin
            adding <= 1'b1;
        end else if (adding) begin
            result <= {result_sum, result[SUM_WIDTH-1:1]};
            offset <= {offset_sum, offset[SUM_WIDTH-1:1]};
            if (last_bit) begin
                adding <= 1'b0;
                fresh <= 1'b0;
            end
        end else if (request) begin
            fresh <= 1'b1;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            pd <= 1'b1;
            chop <= 1'b0;
            adc_start <= 1'b0;
            second <= 1'b0;
            done <= 1'b0;
            error <= 1'b0;
            periods_left <= 8'd0;
            cycles <= '0;
        end else begin
            adc_start <= 1'b0;

            if (!floor_met) begin
                cycles <= cycles + 1'b1;
            end

            case (state)
                IDLE: begin
                    if (request) begin
                        done <= 1'b0;
                        second <= 1'b0;
                        cycles <= '0;
                        if (bad_config) begin
                            error <= 1'b1;
                        end else begin
                            error <= 1'b0;
                            periods_left <= cfg_wait < cfg_wake ? cfg_wait : cfg_wake;
                            state <= CHECK;
                        end
                    end
                end

                // the shorter wait must reach the floor before its periods run out
                CHECK: begin
                    if (floor_met) begin
                        state <= ARM;
                    end else if (period_end) begin
                        if (periods_left == 8'd1) begin
                            error <= 1'b1;
                            state <= IDLE;
                        end
                        periods_left <= periods_left - 8'd1;
                    end
                end

                ARM: begin
                    if (boundary) begin
                        pd <= 1'b0;
                        chop <= 1'b0;
                        periods_left <= wake_periods;
                        cycles <= '0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (wait_over) begin
                        adc_start <= 1'b1;
                        cycles <= '0;
                        state <= CONVERT;
                    end else if (boundary && periods_left != 8'd0) begin
                        periods_left <= periods_left - 8'd1;
                    end
                end

                CONVERT: begin
                    if (adc_valid) begin
                        cycles <= '0;
                        second <= !second;
                        if (!second) begin
                            state <= TOGGLE;
                        end else if (pairs_left == 8'd1) begin
                            pd <= 1'b1;
                            state <= FINISH;
                        end else begin
                            state <= NEXT_PAIR;
                        end
                    end else if (timed_out) begin
                        pd <= 1'b1;
                        error <= 1'b1;
                        state <= IDLE;
                    end
                end

                // the sum takes its sign from chop, so the toggle waits for it
                TOGGLE: begin
                    if (boundary && !adding) begin
                        chop <= !chop;
                        periods_left <= wait_periods;
                        cycles <= '0;
                        state <= SETTLE;
                    end
                end

                // the next pair starts in the polarity of the last sample, so the order alternates
                NEXT_PAIR: begin
                    if (boundary && !adding) begin
                        adc_start <= 1'b1;
                        cycles <= '0;
                        state <= CONVERT;
                    end
                end

                FINISH: begin
                    if (!adding) begin
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: begin
                    state <= IDLE;
                end
            endcase
        end
    end

endmodule
