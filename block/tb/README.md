# Handshake block testbench

The testbench runs `edra_handshake` (block/rtl/edra_handshake.v) on the committed cell models in `verilog/` under Verilator. Two four-phase clients compete for the mutex, and each output channel has its own receiver. Every answer of a client or a receiver comes after a random delay of 0.1 ns to 10 ns in steps of 0.1 ns, drawn with `$urandom` from the seed given as `+seed=N`. The cells' specify blocks are ignored by Verilator, so the block itself switches in zero time.

`make block-tb` builds the testbench once into `build/block/tb/obj` and runs it at delay seeds 1, 2 and 3. It fails when the build or any run fails. A build from clean takes 15 s to 26 s on two cores, and the five runs take under a second together.

## A run

Reset is low for 10 ns. Both clients raise their first request 10 ns after its release, in the same step, so that the two requests reach the mutex together. Each client then makes 200 full cycles and stops. The run ends 20 ns after both clients and both output channels have finished 200 cycles.

| file | holds |
|---|---|
| `edra_handshake_tb.sv` | the top: the block, the clients, the receivers, the checks and the reset |
| `edra_handshake_env.sv` | the client, the receiver and the delay |
| `edra_handshake_checks.sv` | the checks and the cell equation check |
| `edra_handshake_tb.vlt` | the Verilator warnings we turn off, each with its reason |
| `run.tcl` | the build, the runs and their verdicts |

## Checks

The checks read the block 1 ps after every step in which a port or a mutex pin moved. Nothing else moves between a step and its read, because every answer of the environment waits at least 0.1 ns.

| check | fails when |
|---|---|
| protocol | a port changes against the four-phase order, for example `ack1` rises while `req1` is low or `out_req1` falls while `out_ack1` is low |
| pulse | a port or a mutex pin changes more than once in one step |
| reset | a port is high when `reset_b` rises, or `reset_b` falls later |
| exclusion | `grant1` and `grant2` are high together at any change of either |
| tie | the first requests do not reach the mutex in one step, or a step that takes the mutex from no request and no grant to both requests leaves the grants other than one high |
| arbiter | the mutex's grants do not follow its requests once the step has settled |
| wait | a client whose request is pending sees more than 1 rise of the other client's acknowledge |
| settle | a cell is not at its equation on its own pins after a step |
| watchdog | no port changes for 100 steps of 1 ns, or 100000 steps pass without 200 cycles on every side |
| end | the run stops with a client or an output channel short of 200 cycles |

A block stepping correctly answers within one step of its cause, so a step may move a channel two phases. We accept that only when the environment's change comes first, which is the request on a client channel and the acknowledge on an output channel.

The wait limit is 1 because the mutex hands over when the holder's request falls. A client that asks while the other holds the grant waits for that one cycle and then has the next grant.

The watchdog exists because Verilator ends a run in which every process waits with status 0 and no message. A stuck block therefore ends in the watchdog's `$fatal`, which names every side short of 200 cycles and prints the ports of each client.

## Ties and x

The mutex model gives both grants x on a tie. We build with `--x-assign unique`, which replaces each explicit x by a constant drawn once at start from `+verilator+seed`. In Verilator 5.046 that value does not depend on `+verilator+rand+reset`, which sets only the initial value of variables that have none (`--x-initial unique`). We run with `+verilator+rand+reset+2` so that the C-elements with reset start random and reset has to clear them.

We ran the tie at `+verilator+seed+1` to `+20`.

| outcome at the tie | Verilator seeds | count |
|---|---|---|
| grant1 wins | 2, 3, 18, 19 | 4 |
| grant2 wins | 1, 12, 14, 16, 17 | 5 |
| both grants high | 4, 5, 6, 7, 8, 9, 11, 20 | 8 |
| both grants low | 10, 13, 15 | 3 |

The runs use `+verilator+seed+1`, where grant2 wins every tie. Both-high and both-low can come only from the model's tie branch, so `make block-tb` also runs seeds 4 and 10 and requires them to stop at the start's tie. This shows that the start reaches the mutex as a tie in this build. The x values are read only inside that branch, so every Verilator seed reaches it the same way. They depend on the instance path of the mutex, so a renamed instance needs the table again.

## Zero-delay loops

The loops through S1, S2 and B are combinational at zero delay, and Verilator reports them as UNOPTFLAT. It evaluates such a loop again until nothing moves and fails the run if it does not settle. The settle check reads every cell's equation on its own pins after each step, and the pulse check sees any value the mutex's inputs took on the way. The mutex is the one cell that Verilator runs on events of its inputs rather than as combinational logic.

| warning | where | why we turn it off |
|---|---|---|
| SPECIFYIGN | `verilog/edra_*.v` | Verilator drops the specify blocks, so the cells switch in zero time |
| LATCH | `verilog/edra_*.v` | a C-element's always block holds its output when the inputs differ, which is the cell's function |
| UNOPTFLAT | `verilog/edra_*.v` | the zero-delay loops, checked as above |

We build with `--no-sched-zero-delay`, since no delay of ours is zero, and Verilator stops a run if one is. `--timescale 1ns/1ps` gives the block's RTL the cells' timescale.

## Limits

The cells switch in zero time, so the testbench cannot see a race between cells. A first stage fed from `out_reqN_b` instead of `holdN` passes here, because B follows the inverse of S2 at once. That hazard needs a bench with the cells' delays. Reset is applied only at the start, so a second stage without reset also passes here.

`tests/block_tb.test` drives each check with a case of its own from `tests/cases/block_tb_checks.sv`, a case a run, and `tests/faults/first_plan_loop.patch` moves B of both `edra_ac2_1` to the first stage, where the watchdog stops every seed.
