#ifndef TIDAL_ACCESS_H
#define TIDAL_ACCESS_H

#include <stdint.h>

/* register block, by byte offset */
uint32_t read32(uint32_t offset);
void write32(uint32_t offset, uint32_t value);

/* pclk time: a free-running cycle count, and a wait of at least the given cycles */
uint32_t pclk_now(void);
void wait_pclk(uint32_t cycles);

#endif
