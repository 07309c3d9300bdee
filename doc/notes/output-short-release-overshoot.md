# VOUT overshoots to 1.94 V after an output short is released

## Symptom

The abnormal-conditions bench shorts VOUT to VSS through 0.1 Ohm for 20 us at
1 mA and then releases it (`make abnormal`, 2026-12-25, extracted core).
During the short the macro draws 11.6 to 29.5 mA from VIN, and after release
VOUT peaks at 1.753 V at tt, 1.569 V at ss_cold and 1.936 V at ff_hot before
it settles within 1 % in about 6 us.

## Cause

Nothing limits the pass current. The rest is read from the circuit, and
was not probed in a run: during the short FB sits at VSS, so the loop drives
the pass gate towards VSS and Cc charges to the full swing of n1. On release
the pass device runs fully on into 100 pF until stage 1 has slewed n1 back
through Cc.

## Fix

None yet. The specification sets no row on an output short, and the
datasheet states the current and the overshoot in its section on abnormal
conditions. A current limit on the pass gate and a clamp of n1 during a short
would both be needed.
