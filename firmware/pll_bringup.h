/* Bring-up of the clock generator through its register bus */
#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
enum pll_address {
  PLL_CONTROL = 0,
  PLL_N = 1,
  PLL_BETA = 2,
  PLL_ALPHA = 3,
  PLL_STATUS = 4,
  PLL_BAND = 5,
  PLL_CODE = 6,
  PLL_G = 7,
  PLL_G_PRESET = 8
};

/* control bits */
#define PLL_CONTROL_ENABLE 0x0001u
#define PLL_CONTROL_ESTIMATOR 0x0002u
#define PLL_CONTROL_FREEZE 0x0004u
#define PLL_CONTROL_MANUAL_BAND 0x0008u
#define PLL_CONTROL_RELOCK 0x0010u
#define PLL_CONTROL_STEP 0x0060u
#define PLL_CONTROL_RELOAD 0x0080u

/* Relock and reload clear themselves, so only these bits read back as written. */
#define PLL_CONTROL_HELD 0x006Fu

/* status bits */
#define PLL_STATUS_LOCK 0x0001u
#define PLL_STATUS_LOSS 0x0002u
#define PLL_STATUS_CONVERGED 0x0004u
#define PLL_STATUS_FAILED 0x0008u
#define PLL_STATUS_N_ERROR 0x0100u
#define PLL_STATUS_TOP_BAND_SLOW 0x0200u    /* last search ended on band 31 still counting slow */
#define PLL_STATUS_BOTTOM_BAND_FAST 0x0400u /* last search ended on band 0 still counting fast */
#define PLL_STATUS_BIAS_TIMED_OUT 0x0800u   /* last bias start ended on its time-out, not on two agreeing counts */
#define PLL_SEQUENCER_STATE(status) (((status) >> 4) & 0xFu)

enum pll_sequencer_state {
  PLL_STATE_OFF = 0,
  PLL_STATE_BIAS_START = 1,
  PLL_STATE_BAND_SEARCH = 2,
  PLL_STATE_ACQUIRE = 3,
  PLL_STATE_TRACK = 4
};

typedef enum {
  PLL_OK = 0,
  PLL_ERROR_N,                  /* N outside 12 to 20, refused by the logic */
  PLL_ERROR_DISABLED,           /* the loop, or the estimator for its waits, is off */
  PLL_ERROR_NOT_LOCKED,         /* the operation needs a locked loop */
  PLL_ERROR_SEQUENCER,          /* the sequencer did not answer a request */
  PLL_ERROR_LOCK_TIMEOUT,       /* no lock within limits.lock_cycles */
  PLL_ERROR_ABOVE_RANGE,        /* no lock, and the search ended on band 31 still slow */
  PLL_ERROR_BELOW_RANGE,        /* no lock, and the search ended on band 0 still fast */
  PLL_ERROR_CALIBRATION_FAILED, /* the estimator's failed flag */
  PLL_ERROR_CONVERGE_TIMEOUT,   /* no converged flag within limits.converge_cycles */
  PLL_ERROR_REGISTER            /* a register read back other than written or than found */
} pll_status;

/* Every limit is a count of reference cycles (20 ns at 50 MHz). */
struct pll_limits {
  uint32_t lock_cycles;     /* enable, relock or loss to lock */
  uint32_t answer_cycles;   /* a request to the sequencer's change of state */
  uint32_t converge_cycles; /* estimator enable to converged */
  uint32_t poll_cycles;     /* wait between two status reads */
};

/* Five times the specification's 20 us cold start */
#define PLL_LOCK_CYCLES 5000u
#define PLL_ANSWER_CYCLES 8u
/* The converged flag cannot rise before 2048 + 65536 + 4 * 4096 cycles after lock. */
#define PLL_CONVERGE_CYCLES 200000u
#define PLL_POLL_CYCLES 16u

/* The platform's bus, one reference cycle an access, and its wait. */
struct pll_device {
  void (*write)(void *context, uint8_t address, uint16_t value);
  uint16_t (*read)(void *context, uint8_t address);
  void (*wait)(void *context, uint32_t cycles);
  void *context;
  struct pll_limits limits;
  uint32_t elapsed; /* cycles of the last operation: its waits and one a bus access */
};

/* An operation that fails puts these back as it found them and reads them again. The status
   bits stay as the logic set them, except an N error that the operation's own write raised. */
struct pll_registers {
  uint16_t control, n, beta, alpha, g_preset;
};

void pll_init(struct pll_device *pll, void (*write)(void *, uint8_t, uint16_t),
              uint16_t (*read)(void *, uint8_t), void (*wait)(void *, uint32_t), void *context);

/* N written, then off and on: bias start, band search and acquisition to lock, estimator off. */
pll_status pll_power_up(struct pll_device *pll, uint16_t n);

/* A relock on the searched band (manual band cleared); the band found in *band. */
pll_status pll_search_band(struct pll_device *pll, uint8_t *band);

/* Estimator started afresh from g preset, freeze cleared, then converged awaited. */
pll_status pll_enable_estimator(struct pll_device *pll);
pll_status pll_wait_converged(struct pll_device *pll);

/* Freeze holds the taps, g and 1/g; clearing it restarts the estimator's step-size ladder. */
pll_status pll_freeze(struct pll_device *pll, bool frozen);

/* A new N starts a relock, and the old N stays on an error. */
pll_status pll_change_n(struct pll_device *pll, uint16_t n);

/* Clears the loss-of-lock bit once lock is back, and requests a relock if the sequencer's own
   does not lock. */
pll_status pll_recover(struct pll_device *pll);

void pll_read_registers(struct pll_device *pll, struct pll_registers *registers);
const char *pll_status_name(pll_status status);

#ifdef __cplusplus
}
#endif

#endif
