`include "disciplines.vams"

// Small-signal model of abocfia about its operating point, for common-mode rejection, after "On the
// Generalization of Common-Mode Rejection Analysis in CMOS Current Feedback Instrumentation
// Amplifiers" (Sections 2 and 3). Every voltage is an increment, so a DC operating point of the model
// is its DC small-signal answer.
//
// mapping of one super source follower onto the generalized input stage (Fig. 2)
// M1 is the input device and S its source node. The two S nodes are joined by R, the top source is
// the source network r_s, and M1's r_ds returns to its drain C, which the cascode M1C holds. M1C carries
// M1's current to D, whose own resistance r_d is the cascoded sink and the level-shift source. M2
// senses D and feeds its current back into S, so the feedback is at the source (eta = 1), but each side
// closes its own loop. M1's current is therefore held by its own side, as if r_s were infinite, and the
// g_m and r_ds lines of Table 1 both become sigma/(R*(1 + g_m*r_ds)). The current of r_s does not pass
// M1. It leaves S through M2 into the fold node, which gives the r_s line of Table 2,
// sigma_rs/(2*r_s), and makes the common-mode current of both sides an input of the summer. D moves
// with the common mode only by what M2 needs, so the r_d line is small.
//
// cascode gate
// M1C's gate is the input, beside M1's. It is written as the share kc of S, the input's move over S's
// in a block run, which is a little above 1 because S follows the input by a little less than 1. C
// then follows S by kc*g_mc*r_dsc/(1 + g_mc*r_dsc), and the g_m and r_ds lines above are scaled by 1
// minus that. The imbalance makes the two S nodes follow the input by slightly different amounts, so
// each side has its own kc, and sigma_kc is a term of its own.

module cfia(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;
    electrical s1, s2, c1, c2, d1, d2;
    electrical t1, t2, e1, e2, h1, h2;
    electrical o;

    // input transconductor, nominal halves and mismatch factors
    (* type="instance" *) parameter real gm = 3e-4 from (0:inf);
    (* type="instance" *) parameter real rds = 3e5 from (0:inf);
    (* type="instance" *) parameter real rs = 1e10 from (0:inf);
    (* type="instance" *) parameter real rd = 1e10 from (0:inf);
    (* type="instance" *) parameter real gmc = 3e-4 from (0:inf);
    (* type="instance" *) parameter real rdsc = 3e5 from (0:inf);
    (* type="instance" *) parameter real kc = 1 from [0:2];
    (* type="instance" *) parameter real gm2 = 2e-4 from (0:inf);
    (* type="instance" *) parameter real rds2 = 3e5 from (0:inf);
    (* type="instance" *) parameter real r = 5e3 from (0:inf);
    (* type="instance" *) parameter real sigma_gm = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_rds = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_rs = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_rd = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_gmc = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_rdsc = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_kc = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_gm2 = 0 from (-1:1);
    (* type="instance" *) parameter real sigma_rds2 = 0 from (-1:1);

    // feedback transconductor, balanced
    (* type="instance" *) parameter real gm_fb = 3e-4 from (0:inf);
    (* type="instance" *) parameter real rds_fb = 3e5 from (0:inf);
    (* type="instance" *) parameter real rs_fb = 1e10 from (0:inf);
    (* type="instance" *) parameter real rd_fb = 1e10 from (0:inf);
    (* type="instance" *) parameter real gmc_fb = 3e-4 from (0:inf);
    (* type="instance" *) parameter real rdsc_fb = 3e5 from (0:inf);
    (* type="instance" *) parameter real kc_fb = 1 from [0:2];
    (* type="instance" *) parameter real gm2_fb = 2e-4 from (0:inf);
    (* type="instance" *) parameter real rds2_fb = 3e5 from (0:inf);
    (* type="instance" *) parameter real r_fb = 5e5 from (0:inf);

    // summer: current into O for a current into F1 and into F2, with O held
    (* type="instance" *) parameter real a1 = 1;
    (* type="instance" *) parameter real a2 = -1;

    // output node and stage
    (* type="instance" *) parameter real ro = 1e9 from (0:inf);
    (* type="instance" *) parameter real av = 1e3 from (0:inf);

    real gm_1, gm_2, rds_1, rds_2, rs_1, rs_2, rd_1, rd_2, gmc_1, gmc_2, rdsc_1, rdsc_2;
    real kc_1, kc_2, gm2_1, gm2_2, rds2_1, rds2_2;
    real fold1_in, fold2_in, fold1_fb, fold2_fb;

    analog begin
        // mismatch definitions of Section 2, side 1 is INP
        gm_1 = gm * (1 - sigma_gm / 2);
        gm_2 = gm * (1 + sigma_gm / 2);
        rds_1 = rds * (1 - sigma_rds / 2);
        rds_2 = rds * (1 + sigma_rds / 2);
        rs_1 = rs * (1 + sigma_rs / 2);
        rs_2 = rs * (1 - sigma_rs / 2);
        rd_1 = rd * (1 - sigma_rd / 2);
        rd_2 = rd * (1 + sigma_rd / 2);
        gmc_1 = gmc * (1 - sigma_gmc / 2);
        gmc_2 = gmc * (1 + sigma_gmc / 2);
        rdsc_1 = rdsc * (1 - sigma_rdsc / 2);
        rdsc_2 = rdsc * (1 + sigma_rdsc / 2);
        kc_1 = kc * (1 - sigma_kc / 2);
        kc_2 = kc * (1 + sigma_kc / 2);
        gm2_1 = gm2 * (1 - sigma_gm2 / 2);
        gm2_2 = gm2 * (1 + sigma_gm2 / 2);
        rds2_1 = rds2 * (1 - sigma_rds2 / 2);
        rds2_2 = rds2 * (1 + sigma_rds2 / 2);

        // input pair, KCL at S as in (1) and (2), M2's current standing for i_fs
        I(s1) <+ V(s1) / rs_1;
        I(s2) <+ V(s2) / rs_2;
        I(s1, s2) <+ V(s1, s2) / r;
        I(s1, c1) <+ gm_1 * (V(s1) - V(inp)) + V(s1, c1) / rds_1;
        I(s2, c2) <+ gm_2 * (V(s2) - V(inn)) + V(s2, c2) / rds_2;
        fold1_in = gm2_1 * V(d1) + V(s1) / rds2_1;
        fold2_in = gm2_2 * V(d2) + V(s2) / rds2_2;
        I(s1) <+ fold1_in;
        I(s2) <+ fold2_in;

        // drain network, KCL at C and D as in (3) and (4)
        I(c1, d1) <+ gmc_1 * (V(c1) - kc_1 * V(s1)) + V(c1, d1) / rdsc_1;
        I(c2, d2) <+ gmc_2 * (V(c2) - kc_2 * V(s2)) + V(c2, d2) / rdsc_2;
        I(d1) <+ V(d1) / rd_1;
        I(d2) <+ V(d2) / rd_2;

        // feedback pair, side 1 at SENSE (the output), side 2 at REF
        I(t1) <+ V(t1) / rs_fb;
        I(t2) <+ V(t2) / rs_fb;
        I(t1, t2) <+ V(t1, t2) / r_fb;
        I(t1, e1) <+ gm_fb * (V(t1) - V(out)) + V(t1, e1) / rds_fb;
        I(t2, e2) <+ gm_fb * V(t2) + V(t2, e2) / rds_fb;
        fold2_fb = gm2_fb * V(h1) + V(t1) / rds2_fb;
        fold1_fb = gm2_fb * V(h2) + V(t2) / rds2_fb;
        I(t1) <+ fold2_fb;
        I(t2) <+ fold1_fb;
        I(e1, h1) <+ gmc_fb * (V(e1) - kc_fb * V(t1)) + V(e1, h1) / rdsc_fb;
        I(e2, h2) <+ gmc_fb * (V(e2) - kc_fb * V(t2)) + V(e2, h2) / rdsc_fb;
        I(h1) <+ V(h1) / rd_fb;
        I(h2) <+ V(h2) / rd_fb;

        // summer into O, and the inverting output stage
        I(o) <+ V(o) / ro - a1 * (fold1_in + fold1_fb) - a2 * (fold2_in + fold2_fb);
        V(out) <+ -av * V(o);
    end
endmodule
