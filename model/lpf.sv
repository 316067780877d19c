// Loop filter: R1 in series with C1, in parallel with C2, from vctrl to ground, with the values of the
// corner (kr and kc applied by the fit). The pump's charge since the last tick enters at the tick.
// With the mean voltage vm = (C2 vctrl + C1 vz) / (C1 + C2) and the difference u = vctrl - vz:
//   dvm/dt = i / (C1 + C2)
//   du/dt  = i / C2 - u / tau,   tau = R1 C1 C2 / (C1 + C2)
// which the tick solves exactly for the charge of the step; vctrl = vm + u C1 / (C1 + C2).
// The precharge switch (resistance R_PRE to vtap) pulls vctrl while pre is on.
`timescale 1ps / 1fs
module lpf #(
    parameter real R1    = 1.25e3,
    parameter real C1    = 53e-12,
    parameter real C2    = 2.65e-12,
    parameter real R_PRE = 2e3,
    parameter real VDD   = 0.7,
    parameter real DT_S  = 10e-12
) (
    input  logic tick,
    input  real  charge,          // net pump charge since time zero
    input  logic pre,
    input  real  vtap,
    input  logic load,            // on a rising edge vctrl and vz are set to load_v (a bench's start state)
    input  real  load_v,
    output real  vctrl
);
    localparam real CT  = C1 + C2;
    localparam real TAU = R1 * C1 * C2 / CT;

    real vm, u, taken;

    initial begin
        vm    = 0.0;
        u     = 0.0;
        taken = 0.0;
        vctrl = 0.0;
    end

    // The pump's current falls to zero at either rail and the precharge pulls toward a tap, so the ticks
    // never take vctrl more than a tick's charge (under 1 mV) past a rail. Only a bench's load can, so we
    // check the load.
    always @(posedge load) begin
        if (load_v < 0.0 || load_v > VDD)
            model_assert_pkg::fail($sformatf("vctrl loaded to %.4f V, outside the rails", load_v));
        vm    = load_v;
        u     = 0.0;
        vctrl = load_v;
    end

    always @(posedge tick) begin
        real dq, decay, current;
        // the step's charge as a constant current over the step
        dq      = charge - taken;
        taken   = charge;
        current = dq / DT_S;
        if (pre) current += (vtap - vctrl) / R_PRE;
        decay   = $exp(-DT_S / TAU);
        vm      = vm + current * DT_S / CT;
        u       = current * TAU / C2 + (u - current * TAU / C2) * decay;
        vctrl   = vm + u * C1 / CT;
    end
endmodule
