# Design notes

Each design failure met while building Sulvo: symptom, cause, fix. Block notes are grouped by block.

## Loop dynamics (sampled model, `model/loop.py`)

The loop was first closed in the sampled model, bit-true to the RTL pipeline, with the DCO as a period linear in
its codes and the DTC as taps plus fine LSBs; these runs chose the aid and bang-bang settings before any
transistor run.

| symptom | cause | fix |
|---|---|---|
| With the aid stepping coarse by ±1 and jumping λ1·T = τ/2 each cycle outside the window, a 1.5·τ_dz phase step limit-cycled at ±450–1200 ps for 200 cycles (coarse steps 0.4–1 % of f, τ_dz 350 ps). | The aid's jump shows two feedback edges after the decision (pipeline), so the aid acts again on the same error and overshoots; the coarse integral adds a frequency error each cycle. | The aid waits two cycles after each action (`fa_holdoff = 2`). With that, every case of a sweep over coarse steps 0.2–1 %, τ_dz 250–600 ps, K_T ×0.6–1.6 and start errors −3τ…+2.5τ settled and locked within 125 cycles. |
| A 0.5·τ_dz step inside the window took over 400 cycles to settle after a gear shift to tracking gains at 16 quiet cycles. | Tracking gains slew 0.6 ps a cycle. | Acquisition gains hold until the lock flag (64 quiet cycles), tracking gains after. |
| Settings that suited one coarse step failed at another. | β, α were set in LSBs, so their effect scaled with K_T. | The loop bench sets them in time at the feedback edge from the measured K_T: β·N·K_T = 20 ps, α = β/16; λ1·T = τ_dz. |

## Closed-loop bench

| symptom | cause | fix |
|---|---|---|
| ngspice 45 crashed (segmentation fault) as soon as a divider stand-in ran as a second `d_cosim` instance beside the logic, with Verilator or Icarus (Icarus: "This VVP simulation has already run and can not be reused"). | One ngspice process holds one such co-simulation model. | Fast development runs replace only the DCO (a `d_osc` fitted to the transistor DCO at the corner, `sulvo/benches/standin.py`); the divider stays transistors. |
| The logic's registers came out of reset unknown when reset was released before the first logic clock edge. | Its reset is synchronous and its clock (the inverted reference) has no rising edge before the reference's first falling edge. | The reference starts two cycles before edge 0 and reset covers two logic edges. |
