#include "rinft_model.h"

#include "loop.hpp"

#include <cstring>
#include <exception>
#include <memory>
#include <stdexcept>

// Params is declared first, so it outlives the loop that refers to it.
struct rinft_model {
    rinft::Params params;
    std::unique_ptr<rinft::Loop> loop;
};

namespace {

void copy_message(const char* message, char* error, size_t error_size)
{
    if (error == nullptr || error_size == 0)
        return;
    std::strncpy(error, message, error_size - 1);
    error[error_size - 1] = '\0';
}

}

extern "C" {

rinft_model* rinft_model_open(const char* params_path, char* error, size_t error_size)
{
    try {
        if (params_path == nullptr)
            throw std::invalid_argument("no parameter file given");
        auto model = std::make_unique<rinft_model>();
        model->params = rinft::read_params(params_path);
        model->loop = std::make_unique<rinft::Loop>(model->params, rinft::make_rinft_ctrl());
        copy_message("", error, error_size);
        return model.release();
    } catch (const std::exception& failure) {
        copy_message(failure.what(), error, error_size);
        return nullptr;
    }
}

void rinft_model_close(rinft_model* model)
{
    delete model;
}

void rinft_model_write(rinft_model* model, unsigned address, uint16_t data)
{
    model->loop->write(address, data);
}

uint16_t rinft_model_read(rinft_model* model, unsigned address)
{
    return model->loop->read(address);
}

void rinft_model_advance(rinft_model* model, double nanoseconds)
{
    model->loop->advance(nanoseconds);
}

void rinft_model_set_temperature(rinft_model* model, double celsius)
{
    model->loop->set_temperature(celsius);
}

// A present reference needs a positive period; any other call leaves the reference as it was.
void rinft_model_set_reference(rinft_model* model, int present, double period_ps)
{
    if (present && !(period_ps > 0))
        return;
    model->loop->set_reference(present != 0, period_ps);
}

int rinft_model_locked(rinft_model* model)
{
    return model->loop->locked() ? 1 : 0;
}

double rinft_model_time_ns(rinft_model* model)
{
    return model->loop->time_ps() * 1e-3;
}

double rinft_model_t1_t0_ps(rinft_model* model)
{
    return model->loop->last_cycle().t1_t0_ps();
}

}
