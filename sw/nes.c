// txclk PLL bring-up

#include <stdio.h>

#include "nes.h"

static uint8_t read_register(nes_pll *pll, uint8_t address)
{
    return pll->bus.read8(pll->bus.context, address);
}

static void write_register(nes_pll *pll, uint8_t address, uint8_t value)
{
    pll->bus.write8(pll->bus.context, address, value);
}

static uint64_t now_ns(nes_pll *pll)
{
    return pll->bus.now_ns(pll->bus.context);
}

int nes_init(nes_pll *pll, int divide)
{
    uint8_t control;
    uint64_t written;

    // Check N before any bus access, so that a wrong N leaves the PLL as it was.
    if (divide != 12 && divide != 14 && divide != 16 && divide != 18) {
        return NES_BAD_DIVIDE;
    }
    pll->divide = divide;

    if (read_register(pll, NES_ID) != NES_ID_VALUE) {
        return NES_BAD_ID;
    }

    // clear loss_of_lock and ref_lost
    write_register(pll, NES_STATUS, NES_STATUS_LOSS_OF_LOCK | NES_STATUS_REF_LOST);

    // start calibration with n_sel = N / 2 - 6
    control = (uint8_t)(NES_CTRL_START | (unsigned)(divide / 2 - 6) << NES_CTRL_N_SEL_SHIFT);
    write_register(pll, NES_CTRL, control);
    written = now_ns(pll);
    pll->start_ns = written;
    pll->end_ns = written;

    // Wait for busy, because STATUS read in the cycle after the start write can still show
    // the lock or fail of an earlier calibration.
    while (!(read_register(pll, NES_STATUS) & NES_STATUS_BUSY)) {
        if (now_ns(pll) - written >= NES_START_TIMEOUT_NS) {
            return NES_NOT_STARTED;
        }
    }
    return NES_OK;
}

int nes_wait_lock(nes_pll *pll, uint32_t timeout_us)
{
    uint64_t begin = now_ns(pll);
    uint64_t limit = (uint64_t)timeout_us * 1000u;
    uint8_t status;

    for (;;) {
        status = read_register(pll, NES_STATUS);
        pll->end_ns = now_ns(pll);
        if (status & NES_STATUS_LOCK) {
            return NES_OK;
        }
        if (status & NES_STATUS_FAIL) {
            return NES_FAIL;
        }
        if (status & NES_STATUS_REF_LOST) {
            return NES_REF_LOST;
        }
        if (pll->end_ns - begin >= limit) {
            return NES_TIMEOUT;
        }
    }
}

uint8_t nes_status(nes_pll *pll)
{
    uint8_t status = read_register(pll, NES_STATUS);
    unsigned band = read_register(pll, NES_BAND) & 0xfu;
    unsigned trim = read_register(pll, NES_TRIM) & 0xfu;
    unsigned count = read_register(pll, NES_COUNT);
    unsigned delta = read_register(pll, NES_DELTA);

    printf("band %u trim %u lock %u fail %u ref_lost %u loss_of_lock %u busy %u cal_done %u drift_on %u count %u "
           "delta %u\n",
           band, trim, !!(status & NES_STATUS_LOCK), !!(status & NES_STATUS_FAIL),
           !!(status & NES_STATUS_REF_LOST), !!(status & NES_STATUS_LOSS_OF_LOCK),
           !!(status & NES_STATUS_BUSY), !!(status & NES_STATUS_CAL_DONE), !!(status & NES_STATUS_DRIFT_ON),
           count, delta);
    return status;
}

const char *nes_code_name(int code)
{
    switch (code) {
    case NES_OK: return "NES_OK";
    case NES_FAIL: return "NES_FAIL";
    case NES_TIMEOUT: return "NES_TIMEOUT";
    case NES_REF_LOST: return "NES_REF_LOST";
    case NES_BAD_DIVIDE: return "NES_BAD_DIVIDE";
    case NES_BAD_ID: return "NES_BAD_ID";
    case NES_NOT_STARTED: return "NES_NOT_STARTED";
    default: return "unknown code";
    }
}
