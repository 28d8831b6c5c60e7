// Memory-mapped register access

#include "nes_mmio.h"

static uint8_t mmio_read8(void *context, uint8_t address)
{
    nes_mmio *mmio = (nes_mmio *)context;
    return mmio->base[(uint32_t)address * mmio->stride];
}

static void mmio_write8(void *context, uint8_t address, uint8_t value)
{
    nes_mmio *mmio = (nes_mmio *)context;
    mmio->base[(uint32_t)address * mmio->stride] = value;
}

static uint64_t mmio_now_ns(void *context)
{
    nes_mmio *mmio = (nes_mmio *)context;
    return mmio->timer_ns();
}

void nes_mmio_bus(nes_bus *bus, nes_mmio *mmio)
{
    bus->read8 = mmio_read8;
    bus->write8 = mmio_write8;
    bus->now_ns = mmio_now_ns;
    bus->context = mmio;
}
