// Bring-up API on a register array

#include <stdio.h>
#include <string.h>

#include "nes.h"
#include "nes_mmio.h"

#define STRIDE 4
#define CANARY 0xa5u

static uint8_t registers[8 * STRIDE];
static uint64_t clock_ns;
static int presented_status = -1;
static int failures;

// Stand in for the logic: every timer read advances 10 ns and presents a STATUS value.
static uint64_t timer_ns(void)
{
    clock_ns += 10;
    if (presented_status >= 0) {
        registers[NES_STATUS * STRIDE] = (uint8_t)presented_status;
    }
    return clock_ns;
}

static void check(int condition, const char *what)
{
    printf("%s: %s\n", condition ? "pass" : "FAIL", what);
    if (!condition) {
        failures++;
    }
}

static int untouched(unsigned from, unsigned to)
{
    unsigned index;
    for (index = from; index < to; index++) {
        if (registers[index] != CANARY) {
            return 0;
        }
    }
    return 1;
}

static void prepare(nes_pll *pll, nes_mmio *mmio, int status)
{
    memset(registers, CANARY, sizeof registers);
    registers[NES_ID * STRIDE] = NES_ID_VALUE;
    clock_ns = 0;
    presented_status = status;
    mmio->base = registers;
    mmio->stride = STRIDE;
    mmio->timer_ns = timer_ns;
    nes_mmio_bus(&pll->bus, mmio);
}

int main(void)
{
    static const int bad_divides[] = {0, 6, 13, 15, 17, 20, -16};
    static const int divides[] = {12, 14, 16, 18};
    nes_pll pll;
    nes_mmio mmio;
    unsigned index;
    uint64_t begin;
    int code;
    char what[96];

    // N outside the set
    for (index = 0; index < sizeof bad_divides / sizeof bad_divides[0]; index++) {
        prepare(&pll, &mmio, NES_STATUS_BUSY | NES_STATUS_LOCK);
        code = nes_init(&pll, bad_divides[index]);
        snprintf(what, sizeof what, "N = %d returns NES_BAD_DIVIDE and touches no register", bad_divides[index]);
        check(code == NES_BAD_DIVIDE && untouched(NES_CTRL * STRIDE, sizeof registers) && clock_ns == 0, what);
    }

    // CTRL code of every N, at the register's stride
    for (index = 0; index < sizeof divides / sizeof divides[0]; index++) {
        prepare(&pll, &mmio, NES_STATUS_BUSY);
        code = nes_init(&pll, divides[index]);
        snprintf(what, sizeof what, "N = %d writes CTRL 0x%02x", divides[index], registers[NES_CTRL * STRIDE]);
        check(code == NES_OK && registers[NES_CTRL * STRIDE] == (1u | (unsigned)(divides[index] / 2 - 6) << 1)
              && untouched(NES_CTRL * STRIDE + 1, NES_STATUS * STRIDE) && untouched(NES_BAND * STRIDE, sizeof registers),
              what);
    }

    // wrong ID
    prepare(&pll, &mmio, NES_STATUS_BUSY);
    registers[NES_ID * STRIDE] = 0x70;
    code = nes_init(&pll, 16);
    check(code == NES_BAD_ID && untouched(NES_CTRL * STRIDE, sizeof registers), "a wrong ID returns NES_BAD_ID before any write");

    // no busy after the start, with the STATUS clear left in place
    prepare(&pll, &mmio, -1);
    code = nes_init(&pll, 16);
    check(code == NES_NOT_STARTED && registers[NES_STATUS * STRIDE] == 0x06 && clock_ns >= NES_START_TIMEOUT_NS,
          "no busy returns NES_NOT_STARTED, after clearing loss_of_lock and ref_lost");

    // each outcome of the wait
    prepare(&pll, &mmio, NES_STATUS_LOCK | NES_STATUS_FAIL);
    check(nes_wait_lock(&pll, 3) == NES_OK, "lock returns NES_OK");
    prepare(&pll, &mmio, NES_STATUS_BUSY | NES_STATUS_FAIL);
    check(nes_wait_lock(&pll, 3) == NES_FAIL, "fail returns NES_FAIL");
    prepare(&pll, &mmio, NES_STATUS_BUSY | NES_STATUS_REF_LOST);
    check(nes_wait_lock(&pll, 3) == NES_REF_LOST, "ref_lost returns NES_REF_LOST");

    // time-out in microseconds of the timer
    prepare(&pll, &mmio, NES_STATUS_BUSY);
    begin = timer_ns();
    code = nes_wait_lock(&pll, 3);
    snprintf(what, sizeof what, "a 3 us time-out returns NES_TIMEOUT after %llu ns", (unsigned long long)(clock_ns - begin));
    check(code == NES_TIMEOUT && clock_ns - begin >= 3000 && clock_ns - begin <= 3040, what);

    printf("failures %d\n", failures);
    return failures != 0;
}
