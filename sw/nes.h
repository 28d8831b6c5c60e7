// txclk PLL bring-up

#ifndef NES_H
#define NES_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// register addresses
#define NES_ID     0x0u
#define NES_CTRL   0x1u
#define NES_STATUS 0x2u
#define NES_BAND   0x3u
#define NES_TRIM   0x4u
#define NES_COUNT  0x5u
#define NES_DELTA  0x6u

#define NES_ID_VALUE 0x71u

// CTRL bits
#define NES_CTRL_START       0x01u
#define NES_CTRL_N_SEL_SHIFT 1
#define NES_CTRL_MANUAL      0x08u
#define NES_CTRL_AUTO_RECAL  0x10u

// STATUS bits
#define NES_STATUS_LOCK         0x01u
#define NES_STATUS_LOSS_OF_LOCK 0x02u
#define NES_STATUS_REF_LOST     0x04u
#define NES_STATUS_FAIL         0x08u
#define NES_STATUS_BUSY         0x10u
#define NES_STATUS_CAL_DONE     0x20u
#define NES_STATUS_DRIFT_ON     0x40u

// A calibration must raise busy within this time of its start write.
#define NES_START_TIMEOUT_NS 1000u

// status codes
enum nes_code {
    NES_OK = 0,
    NES_FAIL = 1,
    NES_TIMEOUT = 2,
    NES_REF_LOST = 3,
    NES_BAD_DIVIDE = 4,
    NES_BAD_ID = 5,
    NES_NOT_STARTED = 6
};

// register access
typedef struct nes_bus {
    uint8_t (*read8)(void *context, uint8_t address);
    void (*write8)(void *context, uint8_t address, uint8_t value);
    uint64_t (*now_ns)(void *context);
    void *context;
} nes_bus;

typedef struct nes_pll {
    nes_bus bus;
    int divide;
    uint64_t start_ns;
    uint64_t end_ns;
} nes_pll;

int nes_init(nes_pll *pll, int divide);
int nes_wait_lock(nes_pll *pll, uint32_t timeout_us);
uint8_t nes_status(nes_pll *pll);
const char *nes_code_name(int code);

#ifdef __cplusplus
}
#endif

#endif
