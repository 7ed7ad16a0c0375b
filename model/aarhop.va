// ----------------------------------------------------------------------------
// aarhop.va: behavioural model of the limiting post-amplifier
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module aarhop_va(inp, inn, outp, outn, vdd, vss);
    inout inp, inn, outp, outn, vdd, vss;
    electrical inp, inn, outp, outn, vdd, vss;

    // section states: y is the output, z its slope over w0
    electrical y_in, z_in, y_ch1, z_ch1, y_ch2, z_ch2, y_ch3, z_ch3, y_out, z_out;
    electrical lowpass;

    // ------------------------------------------------------------------------
    // Parameters, defaults from the tt fit in the 1.25 Gb/s mode
    // ------------------------------------------------------------------------
    // input stage, source to i1
    parameter real gain_in   = 2.393   from (0:inf);
    parameter real f0_in     = 9.986e9 from (0:inf);
    parameter real q_in      = 0.625   from (0:inf);
    parameter real limit_in  = 1.143   from (0:inf);
    // zero of Cdeg across Rdeg, as a time constant; 0 leaves it out
    parameter real tz_in     = 0       from (-inf:inf);

    // Cherry-Hooper stages, i1 to o1, o1 to o2, o2 to c3
    parameter real gain_ch1  = 3.543   from (0:inf);
    parameter real f0_ch1    = 4.297e9 from (0:inf);
    parameter real q_ch1     = 0.570   from (0:inf);
    parameter real limit_ch1 = 1.227   from (0:inf);
    parameter real gain_ch2  = 3.548   from (0:inf);
    parameter real f0_ch2    = 4.279e9 from (0:inf);
    parameter real q_ch2     = 0.570   from (0:inf);
    parameter real limit_ch2 = 1.207   from (0:inf);
    parameter real gain_ch3  = 3.547   from (0:inf);
    parameter real f0_ch3    = 3.861e9 from (0:inf);
    parameter real q_ch3     = 0.553   from (0:inf);
    parameter real limit_ch3 = 1.204   from (0:inf);

    // output stage, c3 to OUTP - OUTN with the sampler load
    parameter real gain_out  = 2.573   from (0:inf);
    parameter real f0_out    = 27.59e9 from (0:inf);
    parameter real q_out     = 0.255   from (0:inf);
    parameter real limit_out = 0.621   from (0:inf);

    // offset loop: T0 and the RC corner; output common mode below VDD
    parameter real loop_gain = 24.66   from [0:inf);
    parameter real loop_fc   = 9.880e3 from (0:inf);
    parameter real out_drop  = 0.291   from [0:inf);

    real w_in, w_ch1, w_ch2, w_ch3, w_out, feedback, x_in;

    analog begin
        w_in  = `M_TWO_PI * f0_in;
        w_ch1 = `M_TWO_PI * f0_ch1;
        w_ch2 = `M_TWO_PI * f0_ch2;
        w_ch3 = `M_TWO_PI * f0_ch3;
        w_out = `M_TWO_PI * f0_out;

        // loop gain referred to the input, so T0 holds whatever the gains
        feedback = loop_gain / (gain_in * gain_ch1 * gain_ch2 * gain_ch3);

        // --------------------------------------------------------------------
        // Stages: y + y' / (w0 Q) + y'' / w0^2 = limit tanh(gain x / limit)
        // --------------------------------------------------------------------
        // input stage, offset correction subtracted at its input, and the
        // zero of its degeneration ahead of the limit: x + tz x'
        x_in = V(inp, inn) - feedback * V(lowpass);
        I(z_in) <+ V(z_in) - ddt(V(y_in)) / w_in;
        I(y_in) <+ V(y_in) + V(z_in) / q_in + ddt(V(z_in)) / w_in
                 - limit_in * tanh(gain_in * (x_in + tz_in * ddt(x_in)) / limit_in);

        // Cherry-Hooper stages
        I(z_ch1) <+ V(z_ch1) - ddt(V(y_ch1)) / w_ch1;
        I(y_ch1) <+ V(y_ch1) + V(z_ch1) / q_ch1 + ddt(V(z_ch1)) / w_ch1
                  - limit_ch1 * tanh(gain_ch1 * V(y_in) / limit_ch1);

        I(z_ch2) <+ V(z_ch2) - ddt(V(y_ch2)) / w_ch2;
        I(y_ch2) <+ V(y_ch2) + V(z_ch2) / q_ch2 + ddt(V(z_ch2)) / w_ch2
                  - limit_ch2 * tanh(gain_ch2 * V(y_ch1) / limit_ch2);

        I(z_ch3) <+ V(z_ch3) - ddt(V(y_ch3)) / w_ch3;
        I(y_ch3) <+ V(y_ch3) + V(z_ch3) / q_ch3 + ddt(V(z_ch3)) / w_ch3
                  - limit_ch3 * tanh(gain_ch3 * V(y_ch2) / limit_ch3);

        // --------------------------------------------------------------------
        // Offset loop low-pass on CH3's output
        // --------------------------------------------------------------------
        // OpenVAF dropped CH3's ddt terms when this line stood ahead of CH3's
        // equations, so it must follow every section whose output it reads.
        I(lowpass) <+ V(lowpass) - V(y_ch3) + ddt(V(lowpass)) / (`M_TWO_PI * loop_fc);

        // --------------------------------------------------------------------
        // Output stage
        // --------------------------------------------------------------------
        I(z_out) <+ V(z_out) - ddt(V(y_out)) / w_out;
        I(y_out) <+ V(y_out) + V(z_out) / q_out + ddt(V(z_out)) / w_out
                  - limit_out * tanh(gain_out * V(y_ch3) / limit_out);

        V(outp, vss) <+ V(vdd, vss) - out_drop + V(y_out) / 2;
        V(outn, vss) <+ V(vdd, vss) - out_drop - V(y_out) / 2;
    end
endmodule
