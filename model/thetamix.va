// thetamix behavioural model, continuous time (openvaf compiles no event functions)

`include "constants.vams"
`include "disciplines.vams"

module thetamix(vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, en);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, en;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n, iref, en;
    electrical ra_p, ra_n, ct_p, ct_n, lc_p, lc_n;
    electrical t_p, t_n, out_p, out_n;
    electrical hp_p, hp_n, bf_p, bf_n;

    // input network a side: series r, l and c to vss, c being ct with the dc block
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 4n from (0:inf);
    parameter real c_in = 0.2p from (0:inf);

    // transconductor on the voltage across c_in: i = gm v - g3 v^3
    parameter real gm = 25m from (0:inf);
    parameter real g3 = 0;

    // t node: bleed and m1 output conductance with c_t, against the switch pair
    parameter real g_node = 2m from [0:inf);
    parameter real c_t = 0.1p from [0:inf);
    parameter real v_t0 = 0.3;

    // switch pair: current at balance, its conductance from t, and the knee of its floor
    parameter real i_sw = 1m from (0:inf);
    parameter real g_sw = 10m from (0:inf);
    parameter real v_dsat = 0.1 from (0:inf);

    // lo: input as series r and c a side, gate over pin ratio, switching knee
    parameter real r_lo = 10 from [0:inf);
    parameter real c_lo = 0.3p from (0:inf);
    parameter real a_lo = 0.8 from (0:inf);
    parameter real v_k = 0.1 from (0:inf);

    // loads, with the buffer's input behind its coupling
    parameter real r_load = 350 from (0:inf);
    parameter real c_out = 0.1p from [0:inf);
    parameter real g_in = 0 from [0:inf);

    // buffer: gain, its cubic, coupling high-pass, output pole, output level
    parameter real a_buf = 0.6 from (0:inf);
    parameter real k3_buf = 0;
    parameter real f_hp = 50M from (0:inf);
    parameter real f_lp = 1G from (0:inf);
    parameter real v_if0 = 0.55;

    parameter real r_ref = 7k from (0:inf);

    // en: on above half the supply, with a smooth knee so that the model stays continuous
    parameter real v_en = 50m from (0:inf);

    real on, v_p, v_n, v_ov, beta, soft, x_p, x_n, i_pair_p, i_pair_n, w;
    real tau_hp, tau_lp, y_p, y_n;

    analog begin
        // with en low the transconductor and the buffer pass nothing, so the output rests at v_if0
        on = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / v_en));

        // input network
        I(rf_p, ra_p) <+ V(rf_p, ra_p) / r_in;
        I(rf_n, ra_n) <+ V(rf_n, ra_n) / r_in;
        V(ra_p, ct_p) <+ l_in * ddt(I(ra_p, ct_p));
        V(ra_n, ct_n) <+ l_in * ddt(I(ra_n, ct_n));
        I(ct_p, vss) <+ c_in * ddt(V(ct_p, vss));
        I(ct_n, vss) <+ c_in * ddt(V(ct_n, vss));

        // transconductor less the bleed's dc, drawn from t
        v_p = V(ct_p, vss);
        v_n = V(ct_n, vss);
        I(t_p, vss) <+ i_sw + on * (gm * v_p - g3 * v_p * v_p * v_p);
        I(t_n, vss) <+ i_sw + on * (gm * v_n - g3 * v_n * v_n * v_n);

        // t node
        I(t_p, vss) <+ g_node * (V(t_p, vss) - v_t0) + c_t * ddt(V(t_p, vss));
        I(t_n, vss) <+ g_node * (V(t_n, vss) - v_t0) + c_t * ddt(V(t_n, vss));

        // switch pair seen from its sources: square law, never below zero
        v_ov = 2 * i_sw / g_sw;
        beta = g_sw / v_ov;
        soft = v_ov / 8;
        x_p = soft * ln(1 + limexp((v_t0 + v_ov - V(t_p, vss)) / soft));
        x_n = soft * ln(1 + limexp((v_t0 + v_ov - V(t_n, vss)) / soft));
        i_pair_p = 0.5 * beta * x_p * x_p;
        i_pair_n = 0.5 * beta * x_n * x_n;

        // switching by the lo at the gates
        I(lo_p, lc_p) <+ V(lo_p, lc_p) / r_lo;
        I(lo_n, lc_n) <+ V(lo_n, lc_n) / r_lo;
        I(lc_p, vss) <+ c_lo * ddt(V(lc_p, vss));
        I(lc_n, vss) <+ c_lo * ddt(V(lc_n, vss));
        w = 0.5 * (1 + tanh(a_lo * V(lo_p, lo_n) / v_k));

        // each switch leaves saturation as its drain nears its source (square-law triode
        // within a few percent)
        I(out_p, t_p) <+ w * i_pair_p * tanh(2 * V(out_p, t_p) / v_dsat);
        I(out_n, t_p) <+ (1 - w) * i_pair_p * tanh(2 * V(out_n, t_p) / v_dsat);
        I(out_n, t_n) <+ w * i_pair_n * tanh(2 * V(out_n, t_n) / v_dsat);
        I(out_p, t_n) <+ (1 - w) * i_pair_n * tanh(2 * V(out_p, t_n) / v_dsat);

        // loads, the buffer's input acting on the coupled part of the output
        I(vdd, out_p) <+ V(vdd, out_p) / r_load;
        I(vdd, out_n) <+ V(vdd, out_n) / r_load;
        I(out_p, vss) <+ c_out * ddt(V(out_p, vss)) + g_in * V(out_p, hp_p);
        I(out_n, vss) <+ c_out * ddt(V(out_n, vss)) + g_in * V(out_n, hp_n);

        // buffer: high-pass as the output less its own low-pass, then the output pole
        tau_hp = 1 / (2 * `M_PI * f_hp);
        tau_lp = 1 / (2 * `M_PI * f_lp);
        I(hp_p, vss) <+ V(hp_p, vss) - V(out_p, vss) + tau_hp * ddt(V(hp_p, vss));
        I(hp_n, vss) <+ V(hp_n, vss) - V(out_n, vss) + tau_hp * ddt(V(hp_n, vss));
        y_p = V(out_p, hp_p);
        y_n = V(out_n, hp_n);
        I(bf_p, vss) <+ V(bf_p, vss) - on * a_buf * (y_p - k3_buf * y_p * y_p * y_p) + tau_lp * ddt(V(bf_p, vss));
        I(bf_n, vss) <+ V(bf_n, vss) - on * a_buf * (y_n - k3_buf * y_n * y_n * y_n) + tau_lp * ddt(V(bf_n, vss));
        V(if_p, vss) <+ v_if0 + V(bf_p, vss);
        V(if_n, vss) <+ v_if0 + V(bf_n, vss);

        I(iref, vss) <+ V(iref, vss) / r_ref;
    end
endmodule
