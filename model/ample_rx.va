// ------------------------------------------------------------------------------------------
// ample_rx.va   Behavioural model of rx_analog
// ------------------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module ample_rx(rfp, rfn, lop, lon, outp, outn, rst, pd, biasok, vdd, vss);
    inout rfp, rfn, lop, lon, outp, outn, rst, pd, biasok, vdd, vss;
    electrical rfp, rfn, lop, lon, outp, outn, rst, pd, biasok, vdd, vss;
    electrical okstate, settle;

    // ---- Input ---------------------------------------------------------------------------
    parameter real cin     = 0      from [0:inf);   // F, each RF pin to vss
    parameter real couple  = 1      from (0:inf);   // 1, gate over pin voltage at RF

    // ---- Transconductor --------------------------------------------------------------------
    parameter real gm      = 0      from [0:inf);   // S, quad current over gate voltage
    parameter real gm3     = 0;                     // A/V^3, cubic term of the same

    // ---- Folding node --------------------------------------------------------------------
    parameter real div     = 1      from (0:inf);   // 1, quad over pair current at the LO frequency
    parameter real div3    = 0;                     // 1/A^2, its cubic in the pair current

    // ---- Commutation ---------------------------------------------------------------------
    parameter real wlo     = 0.1    from (0:inf);   // V, tanh width of V(lon) - V(lop)
    parameter real dswing  = 0;                     // 1/V^2, commuted current against V(outp, outn)^2

    // ---- Load ----------------------------------------------------------------------------
    parameter real rload   = 100e3  from (0:inf);   // ohm, differential
    parameter real gload3  = 0;                     // A/V^3, cubic of the load current
    parameter real cout    = 0      from [0:inf);   // F, each output to vss
    parameter real vcmo    = 0.4    from [0:inf);   // V, output common mode
    parameter real rcm     = 1e3    from (0:inf);   // ohm, common-mode output resistance
    parameter real vos     = 0;                     // V, differential output offset

    // ---- Reset and power-down ------------------------------------------------------------
    parameter real rrst    = 1e3    from (0:inf);   // ohm, reset switch across the outputs
    parameter real rpd     = 1e3    from (0:inf);   // ohm, each output to vss in power-down
    parameter real idd     = 0      from [0:inf);   // A, active supply current
    parameter real iddpd   = 0      from [0:inf);   // A, power-down supply current
    parameter real vlogic  = 0.05   from (0:inf);   // V, tanh width of the PD and RST inputs

    // ---- Bias start-up -------------------------------------------------------------------
    parameter real tok     = 1e-9   from (0:inf);   // s, time constant of the BIASOK state
    parameter real tsettle = 1e-9   from (0:inf);   // s, time constant of the baseband after PD
    parameter real tpd     = 1e-9   from (0:inf);   // s, both states after PD rises
    parameter real vddok   = 0      from [0:inf);   // V, supply under which BIASOK stays low
    parameter real rok     = 1e3    from (0:inf);   // ohm, BIASOK output resistance

    real supply, powerdown, reset, supplied, ready, active;
    real vin, vgate, ipair, iquad, icommute, vod, vcm;

    analog begin
        supply    = V(vdd, vss);
        powerdown = 0.5 * (1 + tanh((V(pd, vss) - supply / 2) / vlogic));
        reset     = 0.5 * (1 + tanh((V(rst, vss) - supply / 2) / vlogic));
        // the qualifier's inverters square its trip, which can sit 60 mV under the supply
        supplied  = 0.5 * (1 + tanh((supply - vddok) / 0.01));

        // bias state, BIASOK trips halfway
        // PD's clamps empty the bias lines within nanoseconds, so a conductance switched in by
        // PD discharges both states with tpd while they still rise with tok and tsettle.
        I(okstate, vss) <+ V(okstate, vss) - (1 - powerdown) * supplied;
        I(okstate, vss) <+ powerdown * (tok / tpd) * V(okstate, vss);
        I(okstate, vss) <+ ddt(tok * V(okstate, vss));
        ready = (1 - powerdown) * supplied * 0.5 * (1 + tanh((V(okstate, vss) - 0.5) / 0.05));
        I(biasok, vss) <+ (V(biasok, vss) - ready * supply) / rok;

        // baseband settling, from PD falling
        I(settle, vss) <+ V(settle, vss) - (1 - powerdown) * supplied;
        I(settle, vss) <+ powerdown * (tsettle / tpd) * V(settle, vss);
        I(settle, vss) <+ ddt(tsettle * V(settle, vss));
        active = V(settle, vss);

        // input
        I(rfp, vss) <+ cin * ddt(V(rfp, vss));
        I(rfn, vss) <+ cin * ddt(V(rfn, vss));

        // transconductor
        vin   = V(rfp, rfn);
        vgate = couple * vin;
        ipair = active * (gm * vgate + gm3 * vgate * vgate * vgate);

        // folding-node division
        iquad = div * (ipair + div3 * ipair * ipair * ipair);

        // commutation, LOP low passes the quad current straight; the share that reaches the
        // load falls with the output swing
        vod = V(outp, outn);
        icommute = iquad * tanh(V(lon, lop) / wlo) * (1 + dswing * vod * vod);

        // load
        vcm = (V(outp, vss) + V(outn, vss)) / 2;
        I(outp, outn) <+ -icommute / 2 - active * vos / rload;
        I(outp, outn) <+ vod / rload + gload3 * vod * vod * vod;
        I(outp, vss)  <+ (vcm - active * vcmo) / (2 * rcm);
        I(outn, vss)  <+ (vcm - active * vcmo) / (2 * rcm);
        I(outp, vss)  <+ cout * ddt(V(outp, vss));
        I(outn, vss)  <+ cout * ddt(V(outn, vss));

        // reset switch
        I(outp, outn) <+ reset * vod / rrst;

        // power-down
        I(outp, vss) <+ powerdown * V(outp, vss) / rpd;
        I(outn, vss) <+ powerdown * V(outn, vss) / rpd;
        I(vdd, vss)  <+ iddpd + (idd - iddpd) * active;
    end
endmodule
