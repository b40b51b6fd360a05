// ctypes harness around the Verilated pll_ctrl

#include <algorithm>
#include <cstdint>
#include <vector>

#include "Vpll_ctrl.h"
#include "Vpll_ctrl___024root.h"
#include "verilated.h"

namespace {

enum Output {
  ENABLE, OUT_ENABLE, HOLD, SYNC, BOOST, PRESET_LOW, PRESET_MID, PRESET_HIGH, N, BAND, TRIM, LOCKED,
  PRDATA, PSLVERR, PREADY, COUNT_TAKEN, COUNT_VALUE, WINDOW_PHASE, RESULT, ACK_EVENT, ACK_PHASE,
  COUNT_PENDING, LOCK_PENDING, TRACKING, OUTPUT_COUNT
};

struct Harness {
  VerilatedContext context;
  Vpll_ctrl* model;
};

void read_outputs(Harness* harness, uint32_t* out) {
  Vpll_ctrl* m = harness->model;
  out[ENABLE] = m->enable;
  out[OUT_ENABLE] = m->out_enable;
  out[HOLD] = m->hold;
  out[SYNC] = m->sync;
  out[BOOST] = m->boost;
  out[PRESET_LOW] = m->preset_low;
  out[PRESET_MID] = m->preset_mid;
  out[PRESET_HIGH] = m->preset_high;
  out[N] = m->n;
  out[BAND] = m->band;
  out[TRIM] = m->trim;
  out[LOCKED] = m->locked;
  out[PRDATA] = m->prdata;
  out[PSLVERR] = m->pslverr;
  out[PREADY] = m->pready;
  out[COUNT_TAKEN] = m->rootp->pll_ctrl__DOT__count_taken;
  out[COUNT_VALUE] = m->rootp->pll_ctrl__DOT__count_value;
  out[WINDOW_PHASE] = m->rootp->pll_ctrl__DOT__window_phase;
  out[RESULT] = m->rootp->pll_ctrl__DOT__result;
  out[ACK_EVENT] = m->rootp->pll_ctrl__DOT__ack_event;
  out[ACK_PHASE] = m->rootp->pll_ctrl__DOT__ack_phase;
  out[COUNT_PENDING] = m->rootp->pll_ctrl__DOT__count_pending;
  out[LOCK_PENDING] = m->rootp->pll_ctrl__DOT__lock_pending;
  out[TRACKING] = m->rootp->pll_ctrl__DOT__tracking;
}

void pulse_div(Vpll_ctrl* m) {
  m->div_clk = 1;
  m->eval();
  m->div_clk = 0;
  m->eval();
}

}  // namespace

extern "C" {

int pll_output_count() { return OUTPUT_COUNT; }

void* pll_new() {
  Harness* harness = new Harness;
  harness->model = new Vpll_ctrl(&harness->context);
  Vpll_ctrl* m = harness->model;
  m->ref_clk = 0;
  m->div_clk = 0;
  m->rst_n = 1;
  m->late = 0;
  m->psel = 0;
  m->penable = 0;
  m->pwrite = 0;
  m->paddr = 0;
  m->pwdata = 0;
  m->eval();
  return harness;
}

void pll_free(void* handle) {
  Harness* harness = static_cast<Harness*>(handle);

  // Point the thread's context at this model before deleting it
  // Its scopes are erased through the thread's context, which is the last one constructed, and locking that
  // context after it was freed hangs when the models are freed out of order.
  Verilated::threadContextp(&harness->context);
  harness->model->final();
  delete harness->model;
  delete harness;
}

// Assert reset across two reference cycles
void pll_reset(void* handle) {
  Vpll_ctrl* m = static_cast<Harness*>(handle)->model;
  m->psel = 0;
  m->penable = 0;
  m->pwrite = 0;
  m->late = 0;
  m->rst_n = 0;
  m->eval();
  for (int i = 0; i < 2; ++i) {
    m->ref_clk = 1;
    m->eval();
    m->ref_clk = 0;
    m->eval();
  }
  m->rst_n = 1;
  m->eval();
}

// Rising reference edge, then the APB inputs of this period
void pll_rise(void* handle, int psel, int penable, int pwrite, uint32_t paddr, uint32_t pwdata,
              uint32_t* out) {
  Harness* harness = static_cast<Harness*>(handle);
  Vpll_ctrl* m = harness->model;
  m->ref_clk = 1;
  m->eval();
  m->psel = psel;
  m->penable = penable;
  m->pwrite = pwrite;
  m->paddr = paddr & 0xff;
  m->pwdata = pwdata;
  m->eval();
  read_outputs(harness, out);
}

// Divided edges and the falling reference edge at 10 ns
// An edge at exactly 10 ns comes after the falling edge.
void pll_finish(void* handle, const double* edges, int count, int late, uint32_t* out) {
  Harness* harness = static_cast<Harness*>(handle);
  Vpll_ctrl* m = harness->model;
  std::vector<double> times(edges, edges + count);
  std::sort(times.begin(), times.end());
  m->late = late ? 1 : 0;
  m->eval();
  bool fallen = false;
  for (double t : times) {
    if (!fallen && t >= 10e-9) {
      m->ref_clk = 0;
      m->eval();
      fallen = true;
    }
    pulse_div(m);
  }
  if (!fallen) {
    m->ref_clk = 0;
    m->eval();
  }
  read_outputs(harness, out);
}

}  // extern "C"
