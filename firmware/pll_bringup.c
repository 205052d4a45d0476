/* Bring-up of the clock generator through its register bus */
#include "pll_bringup.h"

/* bus and time */
static uint16_t bus_read(struct pll_device *pll, uint8_t address)
{
  pll->elapsed++;
  return pll->read(pll->context, address);
}

static void bus_write(struct pll_device *pll, uint8_t address, uint16_t value)
{
  pll->elapsed++;
  pll->write(pll->context, address, value);
}

static void pause(struct pll_device *pll, uint32_t cycles)
{
  pll->elapsed += cycles;
  pll->wait(pll->context, cycles);
}

void pll_init(struct pll_device *pll, void (*write)(void *, uint8_t, uint16_t),
              uint16_t (*read)(void *, uint8_t), void (*wait)(void *, uint32_t), void *context)
{
  pll->write = write;
  pll->read = read;
  pll->wait = wait;
  pll->context = context;
  pll->limits.lock_cycles = PLL_LOCK_CYCLES;
  pll->limits.answer_cycles = PLL_ANSWER_CYCLES;
  pll->limits.converge_cycles = PLL_CONVERGE_CYCLES;
  pll->limits.poll_cycles = PLL_POLL_CYCLES;
  pll->elapsed = 0;
}

void pll_read_registers(struct pll_device *pll, struct pll_registers *registers)
{
  registers->control = bus_read(pll, PLL_CONTROL);
  registers->n = bus_read(pll, PLL_N);
  registers->beta = bus_read(pll, PLL_BETA);
  registers->alpha = bus_read(pll, PLL_ALPHA);
  registers->g_preset = bus_read(pll, PLL_G_PRESET);
}

/* register checks */
static bool same_registers(const struct pll_registers *a, const struct pll_registers *b)
{
  return a->control == b->control && a->n == b->n && a->beta == b->beta && a->alpha == b->alpha &&
         a->g_preset == b->g_preset;
}

static pll_status check(struct pll_device *pll, const struct pll_registers *expected, pll_status outcome)
{
  struct pll_registers now;

  pll_read_registers(pll, &now);
  return same_registers(&now, expected) ? outcome : PLL_ERROR_REGISTER;
}

/* Control goes back before N, so that a loop found off takes its N without a relock. */
static pll_status restore(struct pll_device *pll, const struct pll_registers *found, pll_status outcome)
{
  struct pll_registers now;

  pll_read_registers(pll, &now);
  if (now.control != found->control)
    bus_write(pll, PLL_CONTROL, found->control);
  if (now.n != found->n)
    bus_write(pll, PLL_N, found->n);
  return check(pll, found, outcome);
}

static bool write_control(struct pll_device *pll, uint16_t value)
{
  bus_write(pll, PLL_CONTROL, value);
  return (bus_read(pll, PLL_CONTROL) & PLL_CONTROL_HELD) == (value & PLL_CONTROL_HELD);
}

/* The logic keeps the old N when it refuses a value and sets its sticky N error bit. We clear
   that bit again when it was clear before, so that the status reads as we found it. */
static pll_status write_n(struct pll_device *pll, uint16_t n, uint16_t status_found)
{
  uint16_t status;

  bus_write(pll, PLL_N, n);
  if (bus_read(pll, PLL_N) == n)
    return PLL_OK;

  status = bus_read(pll, PLL_STATUS);
  if (!(status & PLL_STATUS_N_ERROR))
    return PLL_ERROR_REGISTER;
  if (!(status_found & PLL_STATUS_N_ERROR))
    bus_write(pll, PLL_STATUS, PLL_STATUS_N_ERROR);
  return PLL_ERROR_N;
}

/* sequencer waits */

/* Status is read every cycle here, because with manual band set the band search state lasts one
   cycle, and the first read after a request still shows the state from before it. */
static bool wait_state(struct pll_device *pll, unsigned state, bool leave)
{
  uint32_t reads;

  for (reads = 0; reads < pll->limits.answer_cycles; reads++) {
    const unsigned now = PLL_SEQUENCER_STATE(bus_read(pll, PLL_STATUS));
    if ((now == state) != leave)
      return true;
  }
  return false;
}

/* A time-out after a search that ended on an end band short of the target is reported as such.
   The logic searches again after four windows with a wrong count, so within a wait of the default
   length the flags belong to a search of the wait's own. */
static pll_status lock_missed(uint16_t status)
{
  if (status & PLL_STATUS_TOP_BAND_SLOW)
    return PLL_ERROR_ABOVE_RANGE;
  if (status & PLL_STATUS_BOTTOM_BAND_FAST)
    return PLL_ERROR_BELOW_RANGE;
  return PLL_ERROR_LOCK_TIMEOUT;
}

static pll_status wait_lock(struct pll_device *pll)
{
  const uint32_t start = pll->elapsed;

  for (;;) {
    const uint16_t status = bus_read(pll, PLL_STATUS);
    uint32_t used, step;

    if ((status & PLL_STATUS_LOCK) && PLL_SEQUENCER_STATE(status) == PLL_STATE_TRACK)
      return PLL_OK;
    used = pll->elapsed - start;
    if (used >= pll->limits.lock_cycles)
      return lock_missed(status);
    step = pll->limits.lock_cycles - used;
    pause(pll, step < pll->limits.poll_cycles ? step : pll->limits.poll_cycles);
  }
}

/* After a request that leaves tracking: the sequencer must leave it, then lock must come back. */
static pll_status wait_relock(struct pll_device *pll)
{
  if (!wait_state(pll, PLL_STATE_TRACK, true))
    return PLL_ERROR_SEQUENCER;
  return wait_lock(pll);
}

static pll_status wait_estimator(struct pll_device *pll)
{
  const uint32_t start = pll->elapsed;

  for (;;) {
    const uint16_t status = bus_read(pll, PLL_STATUS);
    uint32_t used, step;

    if (status & PLL_STATUS_FAILED)
      return PLL_ERROR_CALIBRATION_FAILED;
    if (status & PLL_STATUS_CONVERGED)
      return PLL_OK;
    used = pll->elapsed - start;
    if (used >= pll->limits.converge_cycles)
      return PLL_ERROR_CONVERGE_TIMEOUT;
    step = pll->limits.converge_cycles - used;
    pause(pll, step < pll->limits.poll_cycles ? step : pll->limits.poll_cycles);
  }
}

/* operations */
pll_status pll_power_up(struct pll_device *pll, uint16_t n)
{
  struct pll_registers found, target;
  uint16_t status;
  pll_status outcome;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  status = bus_read(pll, PLL_STATUS);
  target = found;

  /* N first, so that a refused N leaves a running loop undisturbed */
  if (n != found.n) {
    outcome = write_n(pll, n, status);
    if (outcome != PLL_OK)
      return restore(pll, &found, outcome);
    target.n = n;
  }

  /* off, estimator off, automatic band, step kept */
  target.control = found.control & PLL_CONTROL_STEP;
  if (!write_control(pll, target.control))
    return restore(pll, &found, PLL_ERROR_REGISTER);
  if (!wait_state(pll, PLL_STATE_OFF, false))
    return restore(pll, &found, PLL_ERROR_SEQUENCER);

  /* on: bias start, band search, acquisition, tracking */
  target.control |= PLL_CONTROL_ENABLE;
  if (!write_control(pll, target.control))
    return restore(pll, &found, PLL_ERROR_REGISTER);
  outcome = wait_lock(pll);
  if (outcome != PLL_OK)
    return restore(pll, &found, outcome);
  return check(pll, &target, PLL_OK);
}

pll_status pll_search_band(struct pll_device *pll, uint8_t *band)
{
  struct pll_registers found, target;
  pll_status outcome;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  if (!(found.control & PLL_CONTROL_ENABLE))
    return check(pll, &found, PLL_ERROR_DISABLED);
  target = found;
  target.control = found.control & PLL_CONTROL_HELD & (uint16_t)~PLL_CONTROL_MANUAL_BAND;

  bus_write(pll, PLL_CONTROL, target.control | PLL_CONTROL_RELOCK);
  if ((bus_read(pll, PLL_CONTROL) & PLL_CONTROL_HELD) != target.control)
    return restore(pll, &found, PLL_ERROR_REGISTER);
  outcome = wait_relock(pll);
  if (outcome != PLL_OK)
    return restore(pll, &found, outcome);

  *band = (uint8_t)(bus_read(pll, PLL_BAND) & 0x1Fu);
  return check(pll, &target, PLL_OK);
}

pll_status pll_enable_estimator(struct pll_device *pll)
{
  struct pll_registers found, target;
  uint16_t status;
  pll_status outcome;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  status = bus_read(pll, PLL_STATUS);
  if (!(found.control & PLL_CONTROL_ENABLE))
    return check(pll, &found, PLL_ERROR_DISABLED);
  if (!(status & PLL_STATUS_LOCK))
    return check(pll, &found, PLL_ERROR_NOT_LOCKED);
  target = found;
  target.control = (found.control | PLL_CONTROL_ESTIMATOR) & (uint16_t)~PLL_CONTROL_FREEZE;

  /* already running and converged */
  if (found.control == target.control && (status & PLL_STATUS_CONVERGED) && !(status & PLL_STATUS_FAILED))
    return check(pll, &found, PLL_OK);

  /* Off for a cycle first, so that the taps start from g preset and both flags clear. */
  if (found.control & PLL_CONTROL_ESTIMATOR)
    if (!write_control(pll, target.control & (uint16_t)~PLL_CONTROL_ESTIMATOR))
      return restore(pll, &found, PLL_ERROR_REGISTER);
  if (!write_control(pll, target.control))
    return restore(pll, &found, PLL_ERROR_REGISTER);

  outcome = wait_estimator(pll);
  if (outcome != PLL_OK)
    return restore(pll, &found, outcome);
  return check(pll, &target, PLL_OK);
}

pll_status pll_wait_converged(struct pll_device *pll)
{
  struct pll_registers found;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  if (!(found.control & PLL_CONTROL_ESTIMATOR))
    return check(pll, &found, PLL_ERROR_DISABLED);
  return check(pll, &found, wait_estimator(pll));
}

pll_status pll_freeze(struct pll_device *pll, bool frozen)
{
  struct pll_registers found, target;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  target = found;
  if (frozen)
    target.control |= PLL_CONTROL_FREEZE;
  else
    target.control &= (uint16_t)~PLL_CONTROL_FREEZE;
  if (!write_control(pll, target.control))
    return restore(pll, &found, PLL_ERROR_REGISTER);
  return check(pll, &target, PLL_OK);
}

pll_status pll_change_n(struct pll_device *pll, uint16_t n)
{
  struct pll_registers found, target;
  uint16_t status;
  pll_status outcome;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  status = bus_read(pll, PLL_STATUS);
  if (!(found.control & PLL_CONTROL_ENABLE))
    return check(pll, &found, PLL_ERROR_DISABLED);

  /* the same N starts no relock */
  if (n == found.n)
    return check(pll, &found, wait_lock(pll));

  outcome = write_n(pll, n, status);
  if (outcome != PLL_OK)
    return restore(pll, &found, outcome);
  target = found;
  target.n = n;

  outcome = wait_relock(pll);
  if (outcome != PLL_OK)
    return restore(pll, &found, outcome);
  return check(pll, &target, PLL_OK);
}

pll_status pll_recover(struct pll_device *pll)
{
  struct pll_registers found;
  uint16_t status;
  pll_status outcome;

  pll->elapsed = 0;
  pll_read_registers(pll, &found);
  status = bus_read(pll, PLL_STATUS);
  if (!(found.control & PLL_CONTROL_ENABLE))
    return check(pll, &found, PLL_ERROR_DISABLED);
  if ((status & PLL_STATUS_LOCK) && !(status & PLL_STATUS_LOSS))
    return check(pll, &found, PLL_OK);

  /* The sequencer relocks by itself after a loss, and before lock after four windows with a
     wrong count. A loop whose count is right but whose phase never settles gets no loss, so it
     gets a relock request once the lock limit has passed. */
  outcome = wait_lock(pll);
  if (outcome != PLL_OK) {
    bus_write(pll, PLL_CONTROL, (found.control & PLL_CONTROL_HELD) | PLL_CONTROL_RELOCK);
    outcome = wait_relock(pll);
    if (outcome != PLL_OK)
      return restore(pll, &found, outcome);
  }

  /* the loss is acknowledged only with lock back */
  if (bus_read(pll, PLL_STATUS) & PLL_STATUS_LOSS)
    bus_write(pll, PLL_STATUS, PLL_STATUS_LOSS);
  status = bus_read(pll, PLL_STATUS);
  if (!(status & PLL_STATUS_LOCK) || (status & PLL_STATUS_LOSS))
    return check(pll, &found, PLL_ERROR_NOT_LOCKED);
  return check(pll, &found, PLL_OK);
}

const char *pll_status_name(pll_status status)
{
  switch (status) {
  case PLL_OK:
    return "ok";
  case PLL_ERROR_N:
    return "N error";
  case PLL_ERROR_DISABLED:
    return "disabled";
  case PLL_ERROR_NOT_LOCKED:
    return "not locked";
  case PLL_ERROR_SEQUENCER:
    return "sequencer did not answer";
  case PLL_ERROR_LOCK_TIMEOUT:
    return "lock time-out";
  case PLL_ERROR_ABOVE_RANGE:
    return "target above the top band";
  case PLL_ERROR_BELOW_RANGE:
    return "target below the bottom band";
  case PLL_ERROR_CALIBRATION_FAILED:
    return "calibration failed";
  case PLL_ERROR_CONVERGE_TIMEOUT:
    return "converge time-out";
  case PLL_ERROR_REGISTER:
    return "register state lost";
  }
  return "unknown status";
}
