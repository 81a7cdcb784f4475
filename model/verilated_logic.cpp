#include "tayra_model.hpp"

#include "Vtayra_logic.h"
#include "verilated.h"

namespace tayra::model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vtayra_logic>(context_.get())) {}
    ~VerilatedLogic() override { top_->final(); }

    void eval(LogicPorts &p) override
    {
        auto &t = *top_;
        t.clk100 = p.clk100;
        t.clk200 = p.clk200;
        t.rst_n = p.rst_n;
        t.role = p.role;
        t.psel = p.psel;
        t.penable = p.penable;
        t.pwrite = p.pwrite;
        t.paddr = p.paddr & 0x3f;
        t.pwdata = p.pwdata;
        t.tx_word = p.tx_word;
        t.des_data = p.des_data;
        t.des_clk = p.des_clk;
        t.zq_cmp = p.zq_cmp;
        t.duty_hi = p.duty_hi;
        t.eval();

        p.prdata = t.prdata;
        p.pready = t.pready;
        p.pslverr = t.pslverr;
        p.rx_word = t.rx_word;
        p.rx_valid = t.rx_valid;
        p.ser_data = t.ser_data;
        p.mode = t.mode;
        p.leg_en = t.leg_en;
        p.pu_code = t.pu_code;
        p.pd_code = t.pd_code;
        p.vref_code = t.vref_code;
        p.dqs_vref_code = t.dqs_vref_code;
        p.zq_sel_pd = t.zq_sel_pd;
        p.zq_clk = t.zq_clk;
        p.duty_clk = t.duty_clk;
        p.train_done = t.train_done;
        p.train_fail = t.train_fail;
        p.zq_pu_timeout = t.zq_pu_timeout;
        p.zq_pd_timeout = t.zq_pd_timeout;
        p.vref_empty = t.vref_empty;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vtayra_logic> top_;
};

}

std::unique_ptr<Logic> make_verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}
