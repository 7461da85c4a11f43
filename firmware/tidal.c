#include "access.h"
#include "tidal.h"
#include "tidal_regs.h"

#define FIELD(value, name) (((value) & name##_MASK) >> name##_SHIFT)

enum {
    STATE_IDLE,
    STATE_SETTLE,
    STATE_RAMP,
    STATE_TRACK,
    STATE_TRIM,
    STATE_FINAL,
    STATE_LOCKED,
    STATE_HALT
};

/* Limits are counted in reference cycles of the slowest reference, so that each one is long
   enough at every frequency from 250 to 500 MHz. LOCK_CYCLES is the lock time from reset that
   the specification allows. */
#define SLOWEST_REFERENCE_HZ 250000000ull
#define POLL_CYCLES 64u
#define START_CYCLES 256u
#define LOCK_CYCLES 4000u

/* the start and snapshot crossings add a few pclk cycles to every start */
#define CROSSING_PCLK 16u
#define REFERENCE_PCLK 4096u
#define RETRIES 1u

#define STATUS_HALTED (TIDAL_STATUS_SEARCH_FAILED_MASK | TIDAL_STATUS_TRIM_LIMIT_MASK)
#define STATUS_IN_LOCK (TIDAL_STATUS_GAIN_FINE_MASK | TIDAL_STATUS_TRIM_DONE_MASK)
#define STATUS_CLEAR_AT_RESET                                                       \
    (TIDAL_STATUS_LOCK_MASK | TIDAL_STATUS_LOSS_OF_LOCK_MASK |                      \
     TIDAL_STATUS_REF_LOST_MASK | TIDAL_STATUS_FREQ_CHANGED_MASK | STATUS_HALTED | \
     TIDAL_STATUS_START_PENDING_MASK | STATUS_IN_LOCK)

static const char *const result_names[TIDAL_RESULTS] = {
    "ok",
    "reset_value",
    "status_inconsistent",
    "no_reference",
    "start_timeout",
    "lock_timeout",
    "search_failed",
    "trim_limit",
    "reference_lost",
};

static uint32_t reference_pclk(uint32_t cycles, uint32_t pclk_hz)
{
    return (uint32_t)(((uint64_t)cycles * pclk_hz + SLOWEST_REFERENCE_HZ - 1) /
                      SLOWEST_REFERENCE_HZ);
}

void tidal_default_config(struct tidal_config *config, uint32_t pclk_hz)
{
    config->pclk_hz = pclk_hz;
    config->poll_pclk = reference_pclk(POLL_CYCLES, pclk_hz);
    config->start_timeout_pclk = reference_pclk(START_CYCLES, pclk_hz) + CROSSING_PCLK;
    config->lock_timeout_pclk = reference_pclk(LOCK_CYCLES, pclk_hz);
    config->reference_timeout_pclk = REFERENCE_PCLK;
    config->tracking_gain = FIELD(TIDAL_CTRL_RESET, TIDAL_CTRL_TRACKING_GAIN);
    config->irq_enable = 0;
    config->retries = RETRIES;
}

const char *tidal_result_name(int result)
{
    if (result < 0 || result >= TIDAL_RESULTS)
        return "unknown";
    return result_names[result];
}

uint32_t tidal_config_size(void)
{
    return sizeof(struct tidal_config);
}

uint32_t tidal_report_size(void)
{
    return sizeof(struct tidal_report);
}

static int expired(uint32_t begin, uint32_t limit)
{
    return (uint32_t)(pclk_now() - begin) >= limit;
}

static uint32_t control(const struct tidal_config *config)
{
    uint32_t value = TIDAL_CTRL_RESTART_ON_LOSS_MASK;

    value |= (config->tracking_gain << TIDAL_CTRL_TRACKING_GAIN_SHIFT) &
             TIDAL_CTRL_TRACKING_GAIN_MASK;
    if (config->irq_enable)
        value |= TIDAL_CTRL_IRQ_ENABLE_MASK;
    return value;
}

static uint32_t read_status(struct tidal_report *report)
{
    uint32_t status = read32(TIDAL_STATUS);

    report->status = status;
    report->polls++;
    report->states |= 1u << FIELD(status, TIDAL_STATUS_STATE);
    return status;
}

static int running(uint32_t state)
{
    return state >= STATE_SETTLE && state <= STATE_FINAL;
}

static int fail_at(struct tidal_report *report, uint32_t offset, uint32_t value, int result)
{
    report->failed_offset = offset;
    report->failed_value = value;
    return result;
}

int tidal_check_reset(struct tidal_report *report)
{
    static const uint32_t offsets[] = {TIDAL_CTRL, TIDAL_PRESET, TIDAL_IRQ};
    static const uint32_t resets[] = {TIDAL_CTRL_RESET, TIDAL_PRESET_RESET, TIDAL_IRQ_RESET};
    uint32_t status;
    uint32_t value;
    unsigned i;

    /* status first, because the auto search begins as soon as the monitor sees a reference */
    status = read_status(report);
    if (status & ~TIDAL_STATUS_FIELDS)
        return fail_at(report, TIDAL_STATUS, status, TIDAL_STATUS_INCONSISTENT);
    if ((status & STATUS_CLEAR_AT_RESET) || FIELD(status, TIDAL_STATUS_STATE) > STATE_TRACK)
        return fail_at(report, TIDAL_STATUS, status, TIDAL_RESET_VALUE);

    for (i = 0; i < sizeof(offsets) / sizeof(offsets[0]); i++) {
        value = read32(offsets[i]);
        if (value != resets[i])
            return fail_at(report, offsets[i], value, TIDAL_RESET_VALUE);
    }

    value = read32(TIDAL_LOOP);
    if (value & ~TIDAL_LOOP_FIELDS)
        return fail_at(report, TIDAL_LOOP, value, TIDAL_STATUS_INCONSISTENT);
    value = read32(TIDAL_FREQ);
    if (value & ~TIDAL_FREQ_FIELDS)
        return fail_at(report, TIDAL_FREQ, value, TIDAL_STATUS_INCONSISTENT);
    return TIDAL_OK;
}

static int wait_reference(const struct tidal_config *config, struct tidal_report *report)
{
    uint32_t begin = pclk_now();

    for (;;) {
        uint32_t status = read_status(report);

        if (status & ~TIDAL_STATUS_FIELDS)
            return TIDAL_STATUS_INCONSISTENT;
        if (!(status & TIDAL_STATUS_REF_WAIT_MASK))
            return TIDAL_OK;
        if (expired(begin, config->reference_timeout_pclk))
            return TIDAL_NO_REFERENCE;
        wait_pclk(config->poll_pclk);
    }
}

/* A start written while the reference is away stays pending, and the logic takes it when the
   monitor releases the clk_div domain. */
static int start(const struct tidal_config *config, struct tidal_report *report, uint32_t *taken)
{
    uint32_t begin;
    int result;

    write32(TIDAL_CTRL, control(config) | TIDAL_CTRL_START_MASK);
    report->starts++;

    result = wait_reference(config, report);
    if (result != TIDAL_OK)
        return result;

    begin = pclk_now();
    for (;;) {
        uint32_t status = read_status(report);

        if (status & ~TIDAL_STATUS_FIELDS)
            return TIDAL_STATUS_INCONSISTENT;
        if (status & TIDAL_STATUS_REF_WAIT_MASK)
            return TIDAL_REFERENCE_LOST;
        if (!(status & TIDAL_STATUS_START_PENDING_MASK)) {
            *taken = pclk_now();
            return TIDAL_OK;
        }
        if (expired(begin, config->start_timeout_pclk))
            return TIDAL_START_TIMEOUT;
        wait_pclk(config->poll_pclk);
    }
}

static int claim_lock(struct tidal_report *report, uint32_t begin)
{
    uint32_t trim;

    report->lock_pclk = pclk_now() - begin;
    report->loop = read32(TIDAL_LOOP);
    trim = FIELD(report->loop, TIDAL_LOOP_TRIM);
    if (trim == 0 || trim == FIELD(TIDAL_LOOP_TRIM_MASK, TIDAL_LOOP_TRIM))
        return fail_at(report, TIDAL_LOOP, report->loop, TIDAL_TRIM_LIMIT);
    return TIDAL_OK;
}

/* The snapshot that arrives with the start acknowledge was taken before the start, so lock and
   halt flags count only once a later read has shown the sequencer running. */
static int poll_lock(const struct tidal_config *config, struct tidal_report *report, int fresh,
                     uint32_t begin)
{
    for (;;) {
        uint32_t status = read_status(report);
        uint32_t state = FIELD(status, TIDAL_STATUS_STATE);
        int locked = (status & TIDAL_STATUS_LOCK_MASK) != 0;

        if (status & ~TIDAL_STATUS_FIELDS)
            return TIDAL_STATUS_INCONSISTENT;
        if (status & TIDAL_STATUS_REF_WAIT_MASK)
            return TIDAL_REFERENCE_LOST;

        if (!(status & TIDAL_STATUS_STALE_MASK)) {
            if (locked != (state == STATE_LOCKED))
                return TIDAL_STATUS_INCONSISTENT;
            if (locked && (status & STATUS_IN_LOCK) != STATUS_IN_LOCK)
                return TIDAL_STATUS_INCONSISTENT;
            if (fresh) {
                if (status & TIDAL_STATUS_SEARCH_FAILED_MASK)
                    return TIDAL_SEARCH_FAILED;
                if (status & TIDAL_STATUS_TRIM_LIMIT_MASK)
                    return TIDAL_TRIM_LIMIT;
                if (locked)
                    return claim_lock(report, begin);
            } else if (running(state) && !(status & STATUS_HALTED)) {
                fresh = 1;
            }
        }

        if (expired(begin, config->lock_timeout_pclk))
            return TIDAL_LOCK_TIMEOUT;
        wait_pclk(config->poll_pclk);
    }
}

static int retried(int result)
{
    return result == TIDAL_SEARCH_FAILED || result == TIDAL_LOCK_TIMEOUT ||
           result == TIDAL_REFERENCE_LOST;
}

static int acquire(const struct tidal_config *config, struct tidal_report *report,
                   uint32_t attempts)
{
    int result = TIDAL_LOCK_TIMEOUT;

    while (attempts--) {
        uint32_t taken = 0;

        result = start(config, report, &taken);
        if (result == TIDAL_OK)
            result = poll_lock(config, report, 0, taken);
        if (result == TIDAL_REFERENCE_LOST)
            report->reference_losses++;
        if (!retried(result))
            return result;
    }
    return result;
}

static void configure(const struct tidal_config *config)
{
    write32(TIDAL_CTRL, control(config));
    write32(TIDAL_IRQ, TIDAL_IRQ_FIELDS);
}

int tidal_bringup(const struct tidal_config *config, struct tidal_report *report)
{
    configure(config);
    return acquire(config, report, config->retries + 1);
}

/* The logic starts an auto search by itself when the monitor first releases the clk_div domain,
   so power-up writes no start unless that search fails. */
int tidal_power_up(const struct tidal_config *config, struct tidal_report *report)
{
    int result = tidal_check_reset(report);

    if (result != TIDAL_OK)
        return result;
    configure(config);
    result = wait_reference(config, report);
    if (result == TIDAL_OK)
        result = poll_lock(config, report, 0, pclk_now());
    if (result == TIDAL_REFERENCE_LOST)
        report->reference_losses++;
    if (!retried(result) || config->retries == 0)
        return result;
    return acquire(config, report, config->retries);
}

int tidal_wait_lock(const struct tidal_config *config, struct tidal_report *report)
{
    return poll_lock(config, report, 0, pclk_now());
}

static int recover(const struct tidal_config *config, struct tidal_report *report,
                   uint32_t status)
{
    uint32_t events = read32(TIDAL_IRQ) & TIDAL_IRQ_FIELDS;
    uint32_t state = FIELD(status, TIDAL_STATUS_STATE);
    int result;

    write32(TIDAL_IRQ, events);
    report->events |= events;

    if ((status & (TIDAL_STATUS_REF_WAIT_MASK | TIDAL_STATUS_REF_LOST_MASK)) ||
        (events & TIDAL_IRQ_REF_LOST_MASK)) {
        report->reference_losses++;
        return acquire(config, report, config->retries + 1);
    }

    /* restart_on_loss is set, so the logic has already restarted the search */
    report->lock_losses++;
    result = poll_lock(config, report, running(state), pclk_now());
    if (result == TIDAL_REFERENCE_LOST)
        report->reference_losses++;
    if (retried(result))
        return acquire(config, report, config->retries + 1);
    return result;
}

int tidal_watch(const struct tidal_config *config, struct tidal_report *report, uint32_t polls)
{
    uint32_t poll;

    for (poll = 0; poll < polls; poll++) {
        uint32_t status = read_status(report);
        int result;

        if (status & ~TIDAL_STATUS_FIELDS)
            return TIDAL_STATUS_INCONSISTENT;

        /* lock reads 1 from an old snapshot until the monitor declares the reference lost */
        if (!(status & TIDAL_STATUS_REF_WAIT_MASK)) {
            if (status & TIDAL_STATUS_STALE_MASK) {
                wait_pclk(config->poll_pclk);
                continue;
            }
            if (status & TIDAL_STATUS_LOCK_MASK) {
                if (FIELD(status, TIDAL_STATUS_STATE) != STATE_LOCKED)
                    return TIDAL_STATUS_INCONSISTENT;
                wait_pclk(config->poll_pclk);
                continue;
            }
        }

        result = recover(config, report, status);
        if (result != TIDAL_OK)
            return result;
    }
    return TIDAL_OK;
}
