// Memory-mapped register access

#ifndef NES_MMIO_H
#define NES_MMIO_H

#include <stdint.h>

#include "nes.h"

#ifdef __cplusplus
extern "C" {
#endif

typedef struct nes_mmio {
    volatile uint8_t *base;
    uint32_t stride;
    uint64_t (*timer_ns)(void);
} nes_mmio;

void nes_mmio_bus(nes_bus *bus, nes_mmio *mmio);

#ifdef __cplusplus
}
#endif

#endif
