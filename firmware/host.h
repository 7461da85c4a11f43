#ifndef TIDAL_HOST_H
#define TIDAL_HOST_H

#include <stdint.h>

typedef uint32_t (*tidal_read_fn)(uint32_t offset);
typedef void (*tidal_write_fn)(uint32_t offset, uint32_t value);
typedef uint32_t (*tidal_now_fn)(void);
typedef void (*tidal_wait_fn)(uint32_t cycles);

void tidal_host_bind(tidal_read_fn read, tidal_write_fn write, tidal_now_fn now,
                     tidal_wait_fn wait);

#endif
