# Closed-loop lock bench

The lock bench (`benches/lock/lock.py`) runs the whole loop on transistors at one corner, at ratio 16. It first plays the part of calibration: it runs the regulated oscillator (bias, ldo, ring, bandcap, obuf loaded by a tspc2) at vc_mid for every band, takes the band nearest 4.0 GHz, and finds the vctrl that gives 4.0 GHz on that band from two more points 20 mV either side. The trim code is 15. A short run with the reference held low then finds the first feedback edge after the dividers leave reset, and the closed-loop run places the first reference edge 0.1 Tref (400 ps) ahead of it. The loop runs 150 reference cycles at a 5 ps maximum step (50 steps a cycle at 4 GHz).

Settling is judged on the reference-to-feedback edge error of every cycle: the offset is the mean of the last 50 cycles, and the settling time is when the error last enters a 10 ps band around that offset. Power is the VDD supply's average over the last 50 cycles, with the bench's clock and code drivers on their own sources.

## Design failures

**Operating point of the whole loop.** ngspice could not find the DC point of the loop with the ring, the TSPC dividers and the PFD latches all in it (gmin and source stepping fail, then "timestep too small" at the initial point). The dynamic nodes of the TSPC stages float at DC, and the ring and latches are bistable. The loop run now starts with `uic` from preset voltages (vctrl and the C1 node of the filter, vreg, one ring node low and the next high, the PFD outputs reset) and holds the dividers in reset for 20 ns while the bias cell and the regulator settle.

**The first feedback edge at power-up.** With `uic`, fb starts at 0 V and the reset divider drives it high for a moment, which is an edge at 1 ps. The check that the dividers stay quiet in reset now ignores the first 0.5 ns.

**Stiff bench drivers.** A code or clock pin driven through 1 kohm with only gate capacitance has a time constant well under a picosecond. The trapezoidal rule rings on such a node once its step grows past the time constant, and ngspice stopped with "timestep too small, trouble with node ref". Every static code driver now has 2 fF at the pin, a fair stand-in for the driver's own drain and the wire. On the reference and the divider reset, which switch, no resistor and capacitor cured it: with 20 fF and Gear integration the run still stopped near the first divider edges at ff_cold. Those two pins are now driven by a bench-side pair of inverters (4 and 8 fins) on their own supply, fed by the 25 ps source, and the run goes through. The first reference edge therefore reaches the PFD two inverter delays after the source's own edge, and the bench prints the initial error it measures (`initial_error_ps`).

**Trapezoidal rule in the loop run.** The loop run uses Gear integration, which damps the fast modes, because the trapezoidal rule stopped at the first PFD edges at tt and ss_cold before the clock drivers were changed. The oscillator, rail and block benches keep the trapezoidal rule.

**Unstarted filter capacitor.** The first behavioural runs preset only vctrl, so C1 started at 0 V and pulled vctrl down through R1 within a few nanoseconds. The bench now presets every node of the filter's kit-scaled capacitors.

**Printed time resolution.** `wrdata` prints nine digits, so at 500 ns two time points 0.5 fs apart print as the same time, and the waveform reader rightly rejects a record whose time does not increase. The decks set `numdgt=15`.

**Run time.** A BSIM-CMG evaluation costs about 10 us here whatever the fin count, so the loop's cost is set by its device count. The loop has 356 transistors (the pump 133 of them, the PFD 88, the dividers 68), and the closed-loop run takes about 10 to 25 ms of CPU a time point, depending on what else runs on the machine, over about 120,000 points. The bias cell was redesigned from 36 to 20 transistors for this reason. A 48-transistor pump did not hold its current or let the loop run converge (see the cp notes), so the pump and the PFD remain the cells to make leaner.

## Result at ss_hot

In the clean-clone CI run the loop locks at ss_hot (band 2, vctrl preset 437 mV, Kvco 16.7 GHz/V from the preset runs). The first error is 390 ps rather than 400 ps, because the reference reaches the PFD two driver delays after the source's edge. The error first grows to 700 ps, because the loop settles at 447 mV, 10 mV above the preset that the oscillator alone gave, so the run is a frequency step as well as a phase step. It settles within 10 ps of its 3.0 ps static offset in 284 ns, and the supply power over the last 50 cycles is 2.74 mW. The run has 126,173 time points and took 1477 CPU seconds.

## Open: the run stops at the divider release

The loop run still stops with 'timestep too small' within half a nanosecond of the divider reset release, at tt (21.98 ns), ff_cold (20.37 ns) and ff_hot (21.34 ns) in the short alignment run, and at ss_cold (29.6 ns) in the closed-loop run. ss_hot goes on and locks. The node ngspice names is the first node of the deck (ref, or the driver's own inner node once the driver changed), so it does not point at the cause. What was run at ff_cold, each a short copy of the alignment deck:

| Change | Result |
|---|---|
| Gear or trapezoidal rule, with itl4 = 100, trtol = 20, gmin = 1e-10, rshunt = 1e9, or reltol = 2e-3 | stops within 0.2 ns of the release |
| Reference driver of 1 ohm, or a bench-side inverter pair, in place of 1 kohm and 20 fF | each passed to 32 ns; the bench then took the inverter pair for the reference and the divider reset, and that deck stops at 20.37 ns |
| Feedback disconnected from the PFD, or the pump's dn input tied off | stops, so the PFD and the pump are not the cause |
| Pump off (trim code 0), on the 48-transistor pump tried earlier | passed to 23 ns |
| Release at 5, 20.05, 20.1 or 20.125 ns | stops 0.2 to 0.7 ns after each release |

| The divider chain, ring and regulator alone (the rail bench's deck) on the lock run's band 4 and vctrl of 0.467 V, released at 20 ns, 1 ps maximum step | runs through |
| The alignment deck with a 2.5 ps or 1 ps maximum step | runs through the release (to 22 ns and 21 ns) |

The first tspc2's stage-1 node swings from -0.1 V to 0.76 V around the release, past both rails, and the dynamic TSPC stages leaving reset with a running clock can't be integrated at the 5 ps step that the rest of the loop allows. A 2.5 ps step (100 steps an output cycle) doubles the cost of a run that is already far over budget, so the fix has to come with a cheaper loop: fewer devices in the pump and the PFD, or the two-run scheme of the specification (a settling run with behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors alone, started in lock).
