`timescale 1ns/1ps

module adc_model #(
    parameter int ADC_WIDTH = 16,
    parameter real FULL_SCALE = 1.8,
    parameter int LATENCY = 20
) (
    input  logic                 clk,
    input  logic                 adc_start,
    input  real                  vin,
    input  logic                 mute,
    output logic                 adc_valid,
    output logic [ADC_WIDTH-1:0] adc_data
);

    localparam real LSB = FULL_SCALE / 2.0 ** ADC_WIDTH;
    localparam real CODE_MAX = 2.0 ** (ADC_WIDTH - 1) - 1.0;
    localparam real CODE_MIN = -(2.0 ** (ADC_WIDTH - 1));

    logic [ADC_WIDTH-1:0] held = '0;
    int countdown = 0;

    function automatic logic [ADC_WIDTH-1:0] quantise(input real v);
        real code;
        code = $floor(v / LSB + 0.5);
        if (code > CODE_MAX) code = CODE_MAX;
        if (code < CODE_MIN) code = CODE_MIN;
        return ADC_WIDTH'($rtoi(code));
    endfunction

    initial begin
        adc_valid = 1'b0;
        adc_data = '0;
    end

    // sample on the edge that sees adc_start, answer LATENCY cycles later
    always @(posedge clk) begin
        adc_valid <= 1'b0;
        if (adc_start) begin
            held <= quantise(vin);
            countdown <= LATENCY;
        end else if (countdown > 0) begin
            countdown <= countdown - 1;
            if (countdown == 1 && !mute) begin
                adc_valid <= 1'b1;
                adc_data <= held;
            end
        end
    end

endmodule
