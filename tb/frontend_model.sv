`timescale 1ns/1ps

// real-number model of the front end at gain 32, times in ns
module frontend_model #(
    // gain 32 with its gain error at tt, sign-off run at e940f39
    parameter real GAIN = 32.0 * (1.0 - 0.0055),

    // 3 sigma of the input offset over mismatch at tt (4.52 mV, sign-off run at e940f39) times
    // the gain, rounded up
    parameter real OFFSET = 0.150,

    // t_chop to 0.01 % of a 1 V step at ss_hot, sign-off run at e940f39
    parameter real T_CHOP = 12600.0,

    // wake-up to 0.1 % of 0.5 V at ss_hot, sign-off run at e940f39
    parameter real T_WAKE = 11200.0,

    // supply gain at 1 MHz at ff_hot, sign-off run at e940f39
    parameter real SUPPLY_GAIN_DB = -43.6,

    // aggressor of the bench fixture, a 1 MHz square wave on VDD
    parameter real RIPPLE_PP = 0.010,
    parameter real RIPPLE_PERIOD = 1000.0,

    // the output is refreshed every STEP, so the ripple's edges are placed 15 ns off the
    // 31.25 ns clock grid, more than one STEP away from every sampling edge
    parameter real RIPPLE_DELAY = 15.0,

    parameter real STEP = 10.0
) (
    input  logic pd,
    input  logic chop,
    input  real  vin,
    output real  vout
);

    localparam real TAU_CHOP = T_CHOP / $ln(1.0e4);
    localparam real TAU_WAKE = T_WAKE / $ln(1.0e3);
    localparam real RIPPLE_AMPLITUDE = 0.5 * RIPPLE_PP * 10.0 ** (SUPPLY_GAIN_DB / 20.0);

    logic awake = 1'b0;
    real level = 0.0;
    real start_value = 0.0;
    real start_time = 0.0;
    real tau = TAU_WAKE;

    // the chopper reverses the signal ahead of the op-amps and leaves their offset
    function automatic real target();
        return (chop ? -1.0 : 1.0) * GAIN * vin + OFFSET;
    endfunction

    function automatic real settled(input real now);
        return level + (start_value - level) * $exp(-(now - start_time) / tau);
    endfunction

    function automatic real ripple(input real now);
        real cycle;
        cycle = (now - RIPPLE_DELAY) / RIPPLE_PERIOD;
        return cycle - $floor(cycle) < 0.5 ? RIPPLE_AMPLITUDE : -RIPPLE_AMPLITUDE;
    endfunction

    // PD and CHOP can change on the same clock edge, so a second call at the same instant only
    // moves the level and keeps the wake-up's start and time constant.
    always @(pd or chop or vin) begin
        if (pd) begin
            awake = 1'b0;
        end else if (!awake) begin
            awake = 1'b1;
            start_value = 0.0;
            start_time = $realtime;
            tau = TAU_WAKE;
        end else if ($realtime > start_time) begin
            start_value = settled($realtime);
            start_time = $realtime;
            tau = TAU_CHOP;
        end
        level = target();
    end

    // output, undriven in power-down
    initial begin
        vout = 0.0;
        forever begin
            #(STEP);
            vout = awake ? settled($realtime) + ripple($realtime) : 0.0;
        end
    end

endmodule
