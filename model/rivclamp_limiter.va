// ----------------------------------------------------------------------------
// rivclamp_limiter.va  shunt limiter model, fitted to the transistors
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module rivclamp_limiter(vrec, vclamp, vss, trim0, trim1, trim2, trim3);
    inout vrec, vclamp, vss;
    input trim0, trim1, trim2, trim3;
    electrical vrec, vclamp, vss, trim0, trim1, trim2, trim3;

    // fitted at one corner and temperature
    parameter real vlim        = 2.0     from (0:inf);   // V_rec at 100 uA, code 8 (V)
    parameter real step        = 0.025;                  // V_Lim per code (V)
    parameter real slope       = 1.0     from (0:inf);   // shunt conductance above the knee (S)
    parameter real knee        = 1e-3    from (0:inf);   // width of the turn-on (V)
    parameter real iq          = 80e-9   from [0:inf);   // supply current at V_rec = 1.5 V (A)
    parameter real iq_exponent = 5.0     from [0:inf);   // power of V_rec in the supply current

    // definitions of the macro
    parameter real ilim        = 100e-6  from (0:inf);   // shunt current that defines V_Lim (A)
    parameter real centre_code = 8;
    parameter real trim_width  = 0.05    from (0:inf);   // width of a trim pin's threshold (V)
    parameter real vdsat       = 0.1     from (0:inf);   // shunt drain voltage for full current (V)

    real v, code, vlim_code, x, von, u, softplus, ishunt, isupply;

    analog begin
        v = V(vrec, vss);

        // trim word, high above half of V_rec
        code = 0.5 * (1 + tanh((V(trim0, vss) - v / 2) / trim_width))
             + 1.0 * (1 + tanh((V(trim1, vss) - v / 2) / trim_width))
             + 2.0 * (1 + tanh((V(trim2, vss) - v / 2) / trim_width))
             + 4.0 * (1 + tanh((V(trim3, vss) - v / 2) / trim_width));
        vlim_code = vlim + step * (code - centre_code);

        // softplus turn-on, placed so that ilim flows at vlim_code
        x = ilim / (slope * knee);
        von = vlim_code - knee * (x + ln(1 - exp(-x)));
        u = (v - von) / knee;
        if (u > 0)
            softplus = u + ln(1 + exp(-u));
        else
            softplus = ln(1 + exp(u));
        ishunt = slope * knee * softplus * tanh(V(vclamp, vss) / vdsat);

        isupply = iq * pow(max(v, 0) / 1.5, iq_exponent);

        I(vclamp, vss) <+ ishunt;
        I(vrec, vss)   <+ isupply;
    end
endmodule
