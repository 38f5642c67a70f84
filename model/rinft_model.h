#ifndef RINFT_MODEL_H
#define RINFT_MODEL_H

#include <stddef.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

typedef struct rinft_model rinft_model;

/* NULL on error, with the message in error */
rinft_model *rinft_model_open(const char *params_path, char *error, size_t error_size);
void rinft_model_close(rinft_model *model);

/* One clk_ctl write cycle */
void rinft_model_write(rinft_model *model, unsigned address, uint16_t data);
uint16_t rinft_model_read(rinft_model *model, unsigned address);

void rinft_model_advance(rinft_model *model, double nanoseconds);
void rinft_model_set_temperature(rinft_model *model, double celsius);
void rinft_model_set_reference(rinft_model *model, int present, double period_ps);

/* The lock pin */
int rinft_model_locked(rinft_model *model);
double rinft_model_time_ns(rinft_model *model);

/* T1 - T0 of the last reference cycle */
double rinft_model_t1_t0_ps(rinft_model *model);

#ifdef __cplusplus
}
#endif

#endif
