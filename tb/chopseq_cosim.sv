// ngspice's verilator shim reads an output port bit by bit through an int mask, so a port wider
// than 32 bits returns wrong upper bits. the outputs are therefore split into status and offset.
module chopseq_cosim (
    input  logic [19:0] pins,
    output logic [30:0] status,
    output logic [25:0] offset
);

    localparam logic [7:0] PERIOD = 8'd32;
    localparam logic [7:0] WAIT = 8'd20;
    localparam logic [7:0] WAKE = 8'd20;
    localparam logic [8:0] PAIRS = 9'd2;

    logic clk;
    logic rst_n;
    logic start;
    logic adc_valid;
    logic [15:0] adc_data;
    assign {clk, rst_n, start, adc_valid, adc_data} = pins;

    logic pd;
    logic chop;
    logic adc_start;
    logic done;
    logic error;
    logic [25:0] result;
    assign status = {pd, chop, adc_start, done, error, result};

    chopseq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cfg_period(PERIOD),
        .cfg_wait(WAIT),
        .cfg_wake(WAKE),
        .cfg_pairs(PAIRS),
        .adc_valid(adc_valid),
        .adc_data(adc_data),
        .pd(pd),
        .chop(chop),
        .adc_start(adc_start),
        .result(result),
        .offset(offset),
        .done(done),
        .error(error)
    );

endmodule
