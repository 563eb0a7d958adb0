`include "constants.vams"
`include "disciplines.vams"

// VR is the reference generator's output, brought out so that a bench can watch the start-up
module bight_vref(VDD, VSS, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IBIAS, VR);
    inout VDD, VSS, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IBIAS, VR;
    electrical VDD, VSS, RANGE, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IBIAS, VR;
    electrical vh, loop, bias, tcap;
    electrical edge_range, edge4, edge3, edge2, edge1, edge0;

    // conditions of the card
    parameter real vdd_nom = 1.8 from (0:inf);
    parameter real tnom_c = 27;

    // VR against temperature and trim code, at vdd_nom
    parameter real vr0 = 1.05 from (0:inf);
    parameter real vr_tc1 = 0;
    parameter real vr_tc2 = 0;
    parameter real code_step = 2.5e-3;
    parameter real code_step_tc = 0;

    // bias-dependent values p follow p * k**p_exp, with k from 1 (low-power) to 4 (fast);
    // switched capacitances follow c + x * (c_fast - c)
    parameter real ir = 200e-9 from (0:inf);
    parameter real ir_exp = 1;
    parameter real gr = 4e-6 from (0:inf);
    parameter real gr_exp = 1;
    parameter real cr = 7e-12 from (0:inf);
    parameter real cr_fast = 7e-12 from (0:inf);
    parameter real crd = 0.1e-12;
    parameter real crd_fast = 0.1e-12;

    // supply injection into VR and the bias loop that cancels it below floop
    parameter real ginj = 1e-7 from [0:inf);
    parameter real ginj_exp = 1;
    parameter real residual = 0.05;
    parameter real residual_fast = 0.05;
    parameter real floop = 1e3 from (0:inf);
    parameter real floop_exp = 1;

    // halver: upper half, lower half from the ratio, capacitances to VR, VSS and VDD
    parameter real halver_ratio = 0.5 from (0:1);
    parameter real gh = 2e-9 from (0:inf);
    parameter real gh_exp = 0;
    parameter real chu = 0.1e-12 from [0:inf);
    parameter real chu_fast = 0.1e-12 from [0:inf);
    parameter real chl = 0.1e-12 from [0:inf);
    parameter real chl_fast = 0.1e-12 from [0:inf);
    parameter real chd = 0;
    parameter real chd_fast = 0;

    // low-pass filter: MP7 at -40 and 85 C, its overlap, MN6, the direct path from VDD, the precharge switch
    parameter real g7_cold = 1e-16 from (0:inf);
    parameter real g7_hot = 1e-12 from (0:inf);
    parameter real ca = 30e-15 from [0:inf);
    parameter real cb = 2e-12 from (0:inf);
    parameter real cd = 1e-15;
    parameter real gsw = 1e-7 from (0:inf);

    // start-up: supply at which the core biases, release timer, outputs
    parameter real vdd_on = 1.2 from (0:inf);
    parameter real ikick = 10e-6 from [0:inf);
    parameter real ikick_exp = 0;
    parameter real vkick = 0.5;
    parameter real it = 10e-12 from (0:inf);
    parameter real it_exp = 0;
    parameter real ct = 2e-12 from (0:inf);
    parameter real vtrip = 0.5 from (0:1);
    parameter real tedge = 1e-3 from (0:inf);
    parameter real ibias = 100e-9 from [0:inf);
    parameter real ibias_exp = 1;
    parameter real idd = 1.2e-6 from [0:inf);
    parameter real idd_exp = 1;

    real vdd, x, k, dtemp, tkelvin, code, vr_zero;
    real ir_k, gr_k, cr_x, crd_x, ginj_k, residual_x, wloop, vslope;
    real gh_k, gl_k, chu_x, chl_x, chd_x;
    real activation, g7, closed, lost, on, b, edges;
    real load, diode, mp6;

    analog function real level;
        input v, supply;
        real v, supply;
        level = 1 / (1 + exp(-(v / max(supply, 0.1) - 0.5) / 0.05));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        tkelvin = $temperature;
        dtemp = tkelvin - (tnom_c + `P_CELSIUS0);

        // range as a continuous control, and the bias scale k
        x = min(max(V(RANGE, VSS) / max(vdd, 0.1), 0), 1);
        k = 1 + 3 * x;

        // trim code from the pin levels
        code = 16 * level(V(TRIM4, VSS), vdd) + 8 * level(V(TRIM3, VSS), vdd) + 4 * level(V(TRIM2, VSS), vdd)
             + 2 * level(V(TRIM1, VSS), vdd) + level(V(TRIM0, VSS), vdd);

        // zero-TC point of MP6 and the trim
        vr_zero = vr0 + vr_tc1 * dtemp + vr_tc2 * dtemp * dtemp + (code - 16) * (code_step + code_step_tc * dtemp);

        ir_k = ir * pow(k, ir_exp);
        gr_k = gr * pow(k, gr_exp);
        cr_x = cr + x * (cr_fast - cr);
        crd_x = crd + x * (crd_fast - crd);
        ginj_k = ginj * pow(k, ginj_exp);
        residual_x = residual + x * (residual_fast - residual);
        wloop = `M_TWO_PI * floop * pow(k, floop_exp);
        gh_k = gh * pow(k, gh_exp);
        gl_k = gh_k * (1 - halver_ratio) / halver_ratio;
        mp6 = ir_k - gh_k * (1 - halver_ratio) * vr_zero;
        vslope = mp6 / gr_k;

        // bias state: the core biases once the supply passes vdd_on, at the loop's pace
        on = 1 / (1 + exp(-(vdd - vdd_on) / 0.02));
        I(bias, VSS) <+ V(bias, VSS) - on + ddt(V(bias, VSS)) / wloop;
        b = V(bias, VSS);

        // the loop follows the supply below floop and leaves the residual
        I(loop, VSS) <+ V(loop, VSS) - ((1 - residual_x) * vdd + residual_x * vdd_nom) + ddt(V(loop, VSS)) / wloop;

        // VR: MP5 and the trim legs feed MP6 and the halver, the supply injects through the loop
        load = (b * ir_k + on * ikick * pow(k, ikick_exp) / (1 + exp((V(VR, VSS) - vkick) / 0.02))) * tanh(V(VDD, VR) / 0.1);
        diode = mp6 * (limexp((V(VR, VSS) - vr_zero) / vslope) - exp(-vr_zero / vslope)) / (1 - exp(-vr_zero / vslope));
        I(VDD, VR) <+ load + b * ginj_k * V(VDD, loop);
        I(VR, VSS) <+ diode + cr_x * ddt(V(VR, VSS));
        I(VR, VDD) <+ crd_x * ddt(V(VR, VDD));

        // halver
        chu_x = chu + x * (chu_fast - chu);
        chl_x = chl + x * (chl_fast - chl);
        chd_x = chd + x * (chd_fast - chd);
        I(VR, vh) <+ gh_k * V(VR, vh) + chu_x * ddt(V(VR, vh));
        I(vh, VSS) <+ gl_k * V(vh, VSS) + chl_x * ddt(V(vh, VSS));
        I(vh, VDD) <+ chd_x * ddt(V(vh, VDD));

        // pin edges, each as the slew of its level against the supply, so ripple on a pin tied to VDD is none
        I(edge_range, VSS) <+ V(edge_range, VSS) - tedge * ddt(level(V(RANGE, VSS), vdd));
        I(edge4, VSS) <+ V(edge4, VSS) - tedge * ddt(level(V(TRIM4, VSS), vdd));
        I(edge3, VSS) <+ V(edge3, VSS) - tedge * ddt(level(V(TRIM3, VSS), vdd));
        I(edge2, VSS) <+ V(edge2, VSS) - tedge * ddt(level(V(TRIM2, VSS), vdd));
        I(edge1, VSS) <+ V(edge1, VSS) - tedge * ddt(level(V(TRIM1, VSS), vdd));
        I(edge0, VSS) <+ V(edge0, VSS) - tedge * ddt(level(V(TRIM0, VSS), vdd));
        edges = V(edge_range, VSS) * V(edge_range, VSS) + V(edge4, VSS) * V(edge4, VSS)
              + V(edge3, VSS) * V(edge3, VSS) + V(edge2, VSS) * V(edge2, VSS)
              + V(edge1, VSS) * V(edge1, VSS) + V(edge0, VSS) * V(edge0, VSS);

        // release timer: charged once biased, emptied by a loss of bias or a pin edge
        lost = 1 / (1 + exp((b - 0.5) / 0.02));
        I(tcap, VSS) <+ ct * ddt(V(tcap, VSS))
                       - it * pow(k, it_exp) * b / (1 + exp((V(tcap, VSS) - (vdd - 0.05)) / 0.02))
                       + 1e-6 * (lost + edges) * V(tcap, VSS);
        closed = 1 / (1 + exp((V(tcap, VSS) - vtrip * vdd) / 0.02));

        // filter: MP7 follows an activation law between -40 and 85 C; the switch shorts it until release
        activation = ln(g7_hot / g7_cold) / (1 / (`P_CELSIUS0 - 40) - 1 / (`P_CELSIUS0 + 85));
        g7 = g7_cold * exp(activation * (1 / (`P_CELSIUS0 - 40) - 1 / tkelvin));
        I(vh, VREF) <+ (g7 + gsw * closed) * V(vh, VREF) + ca * ddt(V(vh, VREF));
        I(VREF, VSS) <+ cb * ddt(V(VREF, VSS));
        I(VREF, VDD) <+ cd * ddt(V(VREF, VDD));

        // outputs to the chip
        I(VDD, IBIAS) <+ b * ibias * pow(k, ibias_exp) * tanh(V(VDD, IBIAS) / 0.2);
        I(VDD, VSS) <+ b * idd * pow(k, idd_exp);
    end
endmodule
