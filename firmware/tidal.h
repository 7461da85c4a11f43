#ifndef TIDAL_H
#define TIDAL_H

#include <stdint.h>

enum tidal_result {
    TIDAL_OK = 0,
    TIDAL_RESET_VALUE,
    TIDAL_STATUS_INCONSISTENT,
    TIDAL_NO_REFERENCE,
    TIDAL_START_TIMEOUT,
    TIDAL_LOCK_TIMEOUT,
    TIDAL_SEARCH_FAILED,
    TIDAL_TRIM_LIMIT,
    TIDAL_REFERENCE_LOST,
    TIDAL_RESULTS
};

/* every time is in pclk cycles */
struct tidal_config {
    uint32_t pclk_hz;
    uint32_t poll_pclk;
    uint32_t start_timeout_pclk;
    uint32_t lock_timeout_pclk;
    uint32_t reference_timeout_pclk;
    uint32_t tracking_gain;
    uint32_t irq_enable;
    uint32_t retries;
};

struct tidal_report {
    uint32_t status;
    uint32_t loop;
    uint32_t events;
    uint32_t states;
    uint32_t lock_pclk;
    uint32_t polls;
    uint32_t starts;
    uint32_t lock_losses;
    uint32_t reference_losses;
    uint32_t failed_offset;
    uint32_t failed_value;
};

void tidal_default_config(struct tidal_config *config, uint32_t pclk_hz);
int tidal_check_reset(struct tidal_report *report);
int tidal_bringup(const struct tidal_config *config, struct tidal_report *report);
int tidal_power_up(const struct tidal_config *config, struct tidal_report *report);
int tidal_wait_lock(const struct tidal_config *config, struct tidal_report *report);
int tidal_watch(const struct tidal_config *config, struct tidal_report *report, uint32_t polls);
const char *tidal_result_name(int result);
uint32_t tidal_config_size(void);
uint32_t tidal_report_size(void);

#endif
