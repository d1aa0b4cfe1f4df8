// lasso-notch model main

#include "Vmodel_bench.h"
#include "verilated.h"

#include <memory>

int main(int argc, char** argv) {
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vmodel_bench> bench{new Vmodel_bench{context.get(), "model_bench"}};

    // Toggle the clock until the bench finishes
    bench->clock = 0;
    bench->eval();
    while (!context->gotFinish()) {
        bench->clock = !bench->clock;
        bench->eval();
    }
    bench->final();
    return 0;
}
