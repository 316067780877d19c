// The model's assertions on what must never happen (a code out of range, vctrl outside the rails, a
// count that overflows). Each failure is printed and counted, and the bench counts them as failed checks,
// so a run that breaks one goes on to its end and fails rather than stopping.
`timescale 1ps / 1fs
package model_assert_pkg;
    int unsigned failures = 0;

    function automatic void fail(string what);
        failures++;
        $display("model assertion failed at %0.3f ns: %s", $realtime * 1e-3, what);
    endfunction
endpackage
