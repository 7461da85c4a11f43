#include "access.h"
#include "host.h"

/* the simulation's register block and clock, bound at run time */
static tidal_read_fn host_read;
static tidal_write_fn host_write;
static tidal_now_fn host_now;
static tidal_wait_fn host_wait;

void tidal_host_bind(tidal_read_fn read, tidal_write_fn write, tidal_now_fn now,
                     tidal_wait_fn wait)
{
    host_read = read;
    host_write = write;
    host_now = now;
    host_wait = wait;
}

uint32_t read32(uint32_t offset)
{
    return host_read(offset);
}

void write32(uint32_t offset, uint32_t value)
{
    host_write(offset, value);
}

uint32_t pclk_now(void)
{
    return host_now();
}

void wait_pclk(uint32_t cycles)
{
    host_wait(cycles);
}
