# Bring-up code

The bring-up code starts the PLL's calibration, waits for lock and reports the result through the control logic's registers (Registers, in the top-level README). It is C99 in `nes.h` and `nes.c` and also compiles as C++. Every register access and every time reading goes through a register-access layer that the handle holds, so the same code runs on silicon with `nes_mmio.c` and in simulation with `sim/nes_sim.cpp` on the Verilated model.

A typical bring-up looks like this:

```c
nes_pll pll;
nes_mmio mmio = {(volatile uint8_t *)TXCLK_BASE, 4, board_timer_ns};

nes_mmio_bus(&pll.bus, &mmio);
if (nes_init(&pll, 16) == NES_OK && nes_wait_lock(&pll, 20000) == NES_OK) {
    nes_status(&pll);
}
```

`TXCLK_BASE` and `board_timer_ns` stand for your chip's register base address and a free-running timer in nanoseconds.

## API

| Function | Arguments | Returns |
|---|---|---|
| `nes_init(pll, divide)` | the handle, N of 12, 14, 16 or 18 | `NES_OK` once busy is seen after the start, `NES_BAD_DIVIDE`, `NES_BAD_ID` or `NES_NOT_STARTED` |
| `nes_wait_lock(pll, timeout_us)` | the handle, the time-out in microseconds | `NES_OK` at lock, `NES_FAIL`, `NES_REF_LOST` or `NES_TIMEOUT` |
| `nes_status(pll)` | the handle | the STATUS byte, after it prints band, trim, lock, fail, ref_lost, loss_of_lock, busy, cal_done, drift_on, COUNT and DELTA on one line |
| `nes_code_name(code)` | a status code | its name as a string |
| `nes_mmio_bus(bus, mmio)` | the handle's layer, a `nes_mmio` with base, stride and timer | nothing |

`nes_init` checks N first and returns `NES_BAD_DIVIDE` without any register access, so the PLL is left as it was. It then reads ID, clears loss_of_lock and ref_lost in STATUS, and writes CTRL with start and n_sel = N / 2 - 6 (manual and auto_recal cleared). It waits for busy because STATUS read in the cycle after the start write can still show the lock or fail of an earlier calibration. The handle's `start_ns` holds the time just after the start write, and `end_ns` the time of the last STATUS read of `nes_wait_lock`.

`nes_wait_lock` reads STATUS back to back. It checks lock first, then fail, then ref_lost, and last the time-out, which is counted from its own call. `nes_status` uses `printf`, which must be retargeted on a bare-metal build.

## Status codes

| Code | Value | Meaning |
|---|---|---|
| `NES_OK` | 0 | calibration started, or lock seen in STATUS |
| `NES_FAIL` | 1 | fail set, no band reaches the rate |
| `NES_TIMEOUT` | 2 | neither lock nor fail within the time-out |
| `NES_REF_LOST` | 3 | ref_lost set, the reference stopped |
| `NES_BAD_DIVIDE` | 4 | N is not 12, 14, 16 or 18, nothing was written |
| `NES_BAD_ID` | 5 | ID did not read 0x71, nothing was written |
| `NES_NOT_STARTED` | 6 | busy did not rise within 1 µs of the start write |

The time-out is in microseconds of the layer's `now_ns`, which is simulated time on the model. The specification's lock time is 10 µs from the reset release, calibration included, so the example's 20000 µs is a generous bound for a slow bus.

## Register-access layer

The handle's `nes_bus` holds three functions and a context pointer that is passed to each of them.

| Member | Use |
|---|---|
| `read8(context, address)` | returns the register at address 0x0 to 0x6 |
| `write8(context, address, value)` | writes the register |
| `now_ns(context)` | a time in nanoseconds that never goes back, from any origin |
| `context` | your own state |

On silicon, `nes_mmio.c` maps register k to the byte at `base + k × stride` and takes the time from your timer. If your bus bridge places the registers differently, write your own three functions and keep `nes.c` unchanged. The logic must be out of reset with the reference running before `nes_init`, because the registers are clocked by the reference. The ID check catches a bus that does not answer.

In simulation, `sim/nes_sim.cpp` drives the register bus of `txclk_bringup_top` (`model/`), which wraps the same closed loop as the model's scenario harness. It advances the model with `contextp->time(top->nextTimeSlot())` and `eval()` while events are pending. Each bus cycle is driven on a falling reference edge and removed on the next one, so the rising edge between them samples it. A read therefore takes two reference periods (8 ns), and `now_ns` is the simulated time. The harness holds rst_n low for 8 reference periods, releases it on a falling edge and waits 4 more periods before the bring-up code starts. It counts every write and read, and it logs when the loop's lock output rises.

## Running it on the model

You run the bring-up at a line rate with:

```
make bringup RATE=8G
```

RATE is 6G, 7G, 8G or 9G (N = 12, 14, 16 or 18), and 8G without it. Any other value stops make before it writes anything. The model's parameters come from the recorded sign-off run, `doc/results/model_parameters_$(CORNER).json` (the blocks bench's own parameters at that corner), tt by default, and `PARAMETERS=FILE` takes any other parameter JSON, for example a corner set of `tests/cases/corners/` or a blocks run's `model_parameters.json`. The target creates `build/venv` if needed, builds the model with the C code into `build/bringup/` with Verilator and g++ (25 to 40 s of CPU, once for each change of the sources), and runs `nes_init(&pll, N)`, `nes_wait_lock(&pll, 20000)` and `nes_status(&pll)`. It exits non-zero unless the lock is seen within 10 µs of the start write.

This is the output of its first run in a clone at commit a444018, whose recorded run in `doc/results/` is the clean-clone CI run of commit 33453d1:

```
bring-up at 8G: N = 16, 4.00 GHz, commit a444018
model parameters doc/results/model_parameters_tt.json (bench blocks, corner tt, commit 33453d1)
building the bring-up binary with Verilator and g++ in /work/runs/rtl/build/bringup
built the bring-up binary with Verilator and g++: 25.8 s of CPU
reset released at 0.031 us
nes_init(&pll, 16) returned NES_OK with 2 register writes
start written at 0.067 us
nes_wait_lock(&pll, 20000) returned NES_OK at 5.571 us, 5.504 us after the start
nes_status(&pll): band 6 trim 9 lock 1 fail 0 ref_lost 0 loss_of_lock 0 busy 0 cal_done 1 drift_on 1 count 64 delta 44
lock rose at 5.561 us, 5.494 us after the start
register writes 2, reads 694, simulated time 5.611 us
lock seen 5.504 us after the start write, within the specification's 10 us, 0.05 s of CPU
```

The trim table has been generated for a 3.7 MHz crossover since that run, so the same run now reports trim 7 at delta 44, with the same lock time.

The times are simulated time. Each run after the build costs 0.05 to 0.1 s of CPU.

## Results

These codes come from the model with the logic's RTL, through `make bringup` at every RATE and CORNER at commit 87ba766, whose trim table targets a 3.7 MHz crossover, on the recorded run's parameters (blocks bench of the clean-clone CI run of commit 33453d1). The bands match those of the blocks bench's own calibration in the top-level README at every corner and N, and the trims are that run's gain counts through the new table.

| Corner | 6G | 7G | 8G | 9G | Lock seen after the start write |
|---|---|---|---|---|---|
| tt | 3/3 | 4/5 | 6/7 | 8/9 | 5.504 µs |
| ss_hot | 3/5 | 5/7 | 8/10 | 10/13 | 5.504 µs |
| ss_cold | 4/5 | 6/7 | 7/8 | 9/11 | 5.504 µs |
| ff_cold | 1/2 | 3/3 | 4/4 | 6/6 | 5.504 µs |
| ff_hot | 0/1 | 2/3 | 4/4 | 5/6 | 5.504 µs, and 5.800 µs at 6G, where band 0 is counted on its own |

## Tests

`tests/test_bringup.py` builds the bring-up binary once and checks the following:

- every RATE locks at tt with the band and trim above, within 10 µs of the start write, and with the lock seen within two reads of the lock output's rise;
- a 2 µs time-out returns `NES_TIMEOUT` with busy still set;
- every ring frequency halved, so that band 15 at the high tap is under 4 GHz, returns `NES_FAIL` with fail set;
- N = 13, 20, 0 and -16 return `NES_BAD_DIVIDE` with no register write or read;
- a parameter set without pfd_overlap_s fails with its name;
- `nes.c` and `nes_mmio.c` compile with `-Wall -Wextra -pedantic -Werror` as C99 and as C++11, and `tests/sw/nes_check.c` runs them on a register array (every CTRL code, no access for a wrong N, a wrong ID, each wait outcome and the time-out's unit);
- `make bringup` with RATE=5G, 8g or "8G 9G" stops with the list of rates and leaves a copy of the Makefile's folder unchanged.

On a fresh clone at commit e2ec247 the file took 32.7 s of CPU with the build, which is most of it.
