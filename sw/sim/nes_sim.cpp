// Bring-up on the Verilated model

#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>

#include "Vtxclk_bringup_top.h"
#include "verilated.h"

#include "../nes.h"

namespace {

const int RESET_CYCLES = 8;
const int SETTLE_CYCLES = 4;

struct Simulation {
    VerilatedContext *context;
    Vtxclk_bringup_top *top;
    uint64_t ticks_per_ns;
    unsigned long writes;
    unsigned long reads;
    double lock_rise_us;
};

[[noreturn]] void stop(const char *message)
{
    std::fprintf(stderr, "bring-up stopped: %s\n", message);
    std::exit(100);
}

double now_us(const Simulation &simulation)
{
    return static_cast<double>(simulation.context->time()) / simulation.ticks_per_ns * 1e-3;
}

// advance to the next time slot that holds an event
void step(Simulation &simulation)
{
    if (simulation.context->gotFinish()) stop("the model finished");
    if (!simulation.top->eventsPending()) stop("the model has no events left");
    bool locked = simulation.top->lock;
    simulation.context->time(simulation.top->nextTimeSlot());
    simulation.top->eval();
    if (!locked && simulation.top->lock && simulation.lock_rise_us < 0.0) simulation.lock_rise_us = now_us(simulation);
}

void wait_edge(Simulation &simulation, bool rising)
{
    bool level = simulation.top->ref_clk;
    for (;;) {
        step(simulation);
        if (simulation.top->ref_clk != level) {
            level = simulation.top->ref_clk;
            if (level == rising) return;
        }
    }
}

// Bus cycles are driven on the falling reference edge, half a period away from the
// rising edge that samples them.
uint8_t sim_read8(void *context, uint8_t address)
{
    Simulation &simulation = *static_cast<Simulation *>(context);
    wait_edge(simulation, false);
    simulation.top->reg_addr = address;
    simulation.top->reg_re = 1;
    simulation.top->eval();
    wait_edge(simulation, false);
    simulation.top->reg_re = 0;
    simulation.top->eval();
    simulation.reads++;
    return simulation.top->reg_rdata;
}

void sim_write8(void *context, uint8_t address, uint8_t value)
{
    Simulation &simulation = *static_cast<Simulation *>(context);
    wait_edge(simulation, false);
    simulation.top->reg_addr = address;
    simulation.top->reg_wdata = value;
    simulation.top->reg_we = 1;
    simulation.top->eval();
    wait_edge(simulation, true);
    wait_edge(simulation, false);
    simulation.top->reg_we = 0;
    simulation.top->eval();
    simulation.writes++;
}

uint64_t sim_now_ns(void *context)
{
    const Simulation &simulation = *static_cast<Simulation *>(context);
    return simulation.context->time() / simulation.ticks_per_ns;
}

void reset(Simulation &simulation)
{
    simulation.top->rst_n = 0;
    simulation.top->eval();
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) wait_edge(simulation, true);
    wait_edge(simulation, false);
    simulation.top->rst_n = 1;
    simulation.top->eval();
    std::printf("reset released at %.3f us\n", now_us(simulation));
    for (int cycle = 0; cycle < SETTLE_CYCLES; cycle++) wait_edge(simulation, true);
}

void usage()
{
    std::fprintf(stderr, "usage: txclk_bringup +parameters=FILE [--divide N] [--timeout-us T]\n");
    std::exit(100);
}

}  // namespace

int main(int argc, char **argv)
{
    int divide = 16;
    unsigned long timeout_us = 20000;
    char *end;

    // arguments
    for (int index = 1; index < argc; index++) {
        if (argv[index][0] == '+') continue;
        if (index + 1 >= argc) usage();
        if (std::strcmp(argv[index], "--divide") == 0) {
            divide = static_cast<int>(std::strtol(argv[++index], &end, 10));
        } else if (std::strcmp(argv[index], "--timeout-us") == 0) {
            timeout_us = std::strtoul(argv[++index], &end, 10);
        } else {
            usage();
        }
        if (*end != '\0' || end == argv[index]) usage();
    }
    std::setvbuf(stdout, nullptr, _IOLBF, 0);

    // model
    std::unique_ptr<VerilatedContext> context(new VerilatedContext);
    context->commandArgs(argc, argv);
    std::unique_ptr<Vtxclk_bringup_top> top(new Vtxclk_bringup_top(context.get()));
    Simulation simulation = {context.get(), top.get(), 1, 0, 0, -1.0};
    for (int power = context->timeprecision(); power < -9; power++) simulation.ticks_per_ns *= 10;
    reset(simulation);

    // register layer
    nes_pll pll;
    pll.bus.read8 = sim_read8;
    pll.bus.write8 = sim_write8;
    pll.bus.now_ns = sim_now_ns;
    pll.bus.context = &simulation;

    // bring-up
    double start_us = 0.0;
    int code = nes_init(&pll, divide);
    std::printf("nes_init(&pll, %d) returned %s with %lu register writes\n", divide, nes_code_name(code),
                simulation.writes);
    if (code == NES_OK) {
        start_us = static_cast<double>(pll.start_ns) * 1e-3;
        std::printf("start written at %.3f us\n", start_us);
        code = nes_wait_lock(&pll, static_cast<uint32_t>(timeout_us));
        std::printf("nes_wait_lock(&pll, %lu) returned %s at %.3f us, %.3f us after the start\n", timeout_us,
                    nes_code_name(code), static_cast<double>(pll.end_ns) * 1e-3,
                    static_cast<double>(pll.end_ns - pll.start_ns) * 1e-3);
        std::printf("nes_status(&pll): ");
        nes_status(&pll);
    }
    if (simulation.lock_rise_us >= 0.0) {
        std::printf("lock rose at %.3f us, %.3f us after the start\n", simulation.lock_rise_us,
                    simulation.lock_rise_us - start_us);
    } else {
        std::printf("lock never rose\n");
    }
    std::printf("register writes %lu, reads %lu, simulated time %.3f us\n", simulation.writes, simulation.reads,
                now_us(simulation));
    top->final();
    return code;
}
