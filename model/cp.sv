// Charge pump by code: while up is on it sources UP_A[code], while dn is on it sinks DN_A[code], each
// the current measured for that code at vc_mid; code 0 is off. charge is the net charge delivered
// into vctrl since time zero, advanced exactly at every switch event and at every tick.
// Near a rail the output devices leave saturation: the up current falls linearly to zero over the last
// V_SAT below VDD and the dn current over the last V_SAT above ground (an assumed shape, not fitted;
// inside the control window both currents are the measured ones).
`timescale 1ps / 1fs
module cp #(
    parameter real UP_A [63] = '{63{2e-6}},
    parameter real DN_A [63] = '{63{2e-6}},
    parameter real VDD   = 0.7,
    parameter real V_SAT = 0.1
) (
    input  logic       tick,
    input  logic       up,
    input  logic       dn,
    input  logic [5:0] code,
    input  logic       hold,      // pump held off, the loop opened for a bench case
    input  real        vctrl,
    output real        charge
);
    real  current;                // the current of the state since last_s
    real  last_s;

    function automatic real headroom(real volts);
        return volts >= V_SAT ? 1.0 : (volts <= 0.0 ? 0.0 : volts / V_SAT);
    endfunction

    function automatic real pump_current(logic up_on, logic dn_on, logic [5:0] trim, logic off, real v);
        real value;
        value = 0.0;
        if (!off && trim != 6'd0) begin
            if (up_on) value += UP_A[trim - 1] * headroom(VDD - v);
            if (dn_on) value -= DN_A[trim - 1] * headroom(v);
        end
        return value;
    endfunction

    initial begin
        charge  = 0.0;
        current = 0.0;
        last_s  = 0.0;
    end

    // q(t) = q(last) + I * (t - last), then the new switch state sets I
    always @(up, dn, code, hold, posedge tick) begin
        real now_s;
        now_s   = $realtime * 1e-12;
        charge  = charge + current * (now_s - last_s);
        last_s  = now_s;
        current = pump_current(up, dn, code, hold, vctrl);
    end
endmodule
