#include <cstdint>
#include <memory>

#include "Vdufsarclock_ctrl.h"
#include "verilated.h"

namespace {

const int STATUS = 6;

struct Controller {
  std::unique_ptr<VerilatedContext> context;
  std::unique_ptr<Vdufsarclock_ctrl> top;
  uint64_t codes = 0;
};

// band and fine as the retiming flops hold them, the rest as the controller drives them
uint64_t outputs(const Controller &controller) {
  const Vdufsarclock_ctrl &top = *controller.top;
  return controller.codes | uint64_t(top.n_div) << 13 |
         uint64_t(top.dco_run) << 19 | uint64_t(top.count_gate) << 20 | uint64_t(top.count_clear) << 21 |
         uint64_t(top.lock) << 22 | uint64_t(top.error) << 23 | uint64_t(top.reg_rdata) << 32;
}

}  // namespace

extern "C" {

void *controller_create() {
  auto *controller = new Controller;
  controller->context = std::make_unique<VerilatedContext>();
  controller->top = std::make_unique<Vdufsarclock_ctrl>(controller->context.get());
  Vdufsarclock_ctrl &top = *controller->top;
  top.clk_ref = 0;
  top.rst_n = 1;
  top.enable = 0;
  top.standby = 0;
  top.n_ratio = 16;
  top.count = 0;
  top.bb_late = 0;
  top.reg_write = 0;
  top.reg_addr = STATUS;
  top.reg_wdata = 0;
  top.eval();

  // the registers reset on a falling rst_n, which a start at 0 would not give
  top.rst_n = 0;
  top.eval();
  controller->codes = uint64_t(top.band) | uint64_t(top.fine) << 5;
  return controller;
}

void controller_destroy(void *handle) {
  auto *controller = static_cast<Controller *>(handle);
  controller->top->final();
  delete controller;
}

// levels that hold until changed; rst_n acts at once because the reset is asynchronous
uint64_t controller_inputs(void *handle, int rst_n, int enable, int standby, int n_ratio) {
  Controller &controller = *static_cast<Controller *>(handle);
  Vdufsarclock_ctrl &top = *controller.top;
  top.rst_n = rst_n;
  top.enable = enable;
  top.standby = standby;
  top.n_ratio = n_ratio;
  top.eval();
  return outputs(controller);
}

// taken at the next rising edge only, and a read before that edge keeps it
void controller_write(void *handle, int address, int data) {
  Vdufsarclock_ctrl &top = *static_cast<Controller *>(handle)->top;
  top.reg_write = 1;
  top.reg_addr = address;
  top.reg_wdata = data;
}

int controller_read(void *handle, int address) {
  Vdufsarclock_ctrl &top = *static_cast<Controller *>(handle)->top;
  int pending = top.reg_addr;
  top.reg_addr = address;
  top.eval();
  int data = top.reg_rdata;
  top.reg_addr = pending;
  top.eval();
  return data;
}

// one reference period: rising edge with these inputs, then the falling edge.
// The status register is addressed again before the falling edge's evaluation,
// so the result carries it without a second call.
uint64_t controller_edge(void *handle, int bb_late, int count) {
  Controller &controller = *static_cast<Controller *>(handle);
  Vdufsarclock_ctrl &top = *controller.top;
  top.bb_late = bb_late;
  top.count = count;
  top.eval();
  controller.codes = uint64_t(top.band) | uint64_t(top.fine) << 5;
  top.clk_ref = 1;
  top.eval();
  top.reg_write = 0;
  top.reg_addr = STATUS;
  top.clk_ref = 0;
  top.eval();
  return outputs(controller);
}

}
