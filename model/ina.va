// sicflicker behavioural model

`include "disciplines.vams"
`include "constants.vams"

module ina_va(VDD, VSS, INP, INN, REF, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5);
  inout VDD, VSS, INP, INN, REF, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;
  electrical VDD, VSS, INP, INN, REF, OUT, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5;

  // A1 and A2 output swings, the network's feedback difference, A3's output swing, input noise
  electrical swing1, swing2, feedback, swing3, noise;

  // gain network: R2a = R2b = r2, Rg = rg, Cf across each R2, cfb at each feedback node
  parameter real r2 = 98.4k from (0:inf);
  parameter real rg = 8.2k from (0:inf);
  parameter real cf = 7.2p from [0:inf);
  parameter real cfb = 0.0 from [0:inf);

  // difference network: R3a from OUT2 to NEG, R4a from NEG to OUT, R3b from OUT1 to POS, R4b from POS to REF
  parameter real r3a = 65.6k from (0:inf);
  parameter real r4a = 262.4k from (0:inf);
  parameter real r3b = 65.6k from (0:inf);
  parameter real r4b = 262.4k from (0:inf);

  // A1 and A2: input error e(s) = e0 + e1 s + e2 s^2 + e3 s^3 against the output swing s from the
  // quiescent output q, common-mode coefficient rho about the characterised common mode vq,
  // unity-gain frequency gbw on the real load
  parameter real vq = 0.6;
  parameter real q1 = 0.6;
  parameter real a1_e0 = 0.0;
  parameter real a1_e1 = 1e-4;
  parameter real a1_e2 = 0.0;
  parameter real a1_e3 = 0.0;
  parameter real a1_rho = 0.0;
  parameter real a1_gbw = 2.3e6 from (0:inf);
  parameter real q2 = 0.6;
  parameter real a2_e0 = 0.0;
  parameter real a2_e1 = 2e-4;
  parameter real a2_e2 = 0.0;
  parameter real a2_e3 = 0.0;
  parameter real a2_rho = 0.0;
  parameter real a2_gbw = 2.3e6 from (0:inf);
  parameter real swing_in = 0.07 from (0:inf);

  // A3 on the difference network, against OUT - REF from its quiescent value q3
  parameter real q3 = 0.0;
  parameter real a3_e0 = 0.0;
  parameter real a3_e1 = 3e-5;
  parameter real a3_e2 = 0.0;
  parameter real a3_e3 = 0.0;
  parameter real a3_gbw = 2.0e6 from (0:inf);
  parameter real swing_out = 0.55 from (0:inf);

  // trim: A1's input error moves by t + t2 t^2 + t3 t^3, t = sum of w_i (bit_i - bit_i at code 32)
  parameter real w0 = -100e-6;
  parameter real w1 = -200e-6;
  parameter real w2 = -400e-6;
  parameter real w3 = -800e-6;
  parameter real w4 = -1.6e-3;
  parameter real w5 = -3.2e-3;
  parameter real t2 = 0.0;
  parameter real t3 = 0.0;
  parameter real bit_width = 20e-3 from (0:inf);

  // input current of INP and INN, current that each of the two trim cells draws from REF
  parameter real ib = 0.0;
  parameter real iref_trim = 0.0;

  // input-referred noise density sw + s1/f^ef in V^2/Hz, supply current
  parameter real sw = 1e-17 from [0:inf);
  parameter real s1 = 1e-15 from [0:inf);
  parameter real ef = 1.0 from (0:inf);
  parameter real idd = 270e-6 from [0:inf);

  real bit0, bit1, bit2, bit3, bit4, bit5, code_sum, trim;
  real out1, out2, feedback1, feedback2, pos, neg;
  real error1, error2, error3, drop;

  // input error of an amplifier: a cubic inside the characterised swing, straight beyond it
  analog function real input_error;
    input s, e0, e1, e2, e3, limit;
    real s, e0, e1, e2, e3, limit, held, slope;
    begin
      if (s > limit) begin
        held = limit;
      end else if (s < -limit) begin
        held = -limit;
      end else begin
        held = s;
      end
      slope = e1 + 2.0 * e2 * held + 3.0 * e3 * held * held;
      input_error = e0 + e1 * held + e2 * held * held + e3 * held * held * held + slope * (s - held);
    end
  endfunction

  analog begin
    // trim bits, smooth so that no event function is needed
    bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    bit4 = 0.5 * (1.0 + tanh((V(TRIM4, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    bit5 = 0.5 * (1.0 + tanh((V(TRIM5, VSS) - 0.5 * V(VDD, VSS)) / bit_width));
    code_sum = w0 * bit0 + w1 * bit1 + w2 * bit2 + w3 * bit3 + w4 * bit4 + w5 * (bit5 - 1.0);
    trim = code_sum + t2 * code_sum * code_sum + t3 * code_sum * code_sum * code_sum;

    // input noise on a 1 ohm node
    I(noise) <+ V(noise);
    I(noise) <+ white_noise(sw, "white");
    I(noise) <+ flicker_noise(s1, ef, "flicker");

    // input stage: feedback nodes from the outputs through R2 || Cf and Rg
    out1 = q1 + V(swing1);
    out2 = q2 + V(swing2);
    feedback1 = 0.5 * (out1 + out2) + 0.5 * V(feedback);
    feedback2 = 0.5 * (out1 + out2) - 0.5 * V(feedback);
    drop = 0.5 * (out1 - out2 - V(feedback));
    I(feedback) <+ drop / r2 + cf * ddt(drop) - V(feedback) / rg - 0.5 * cfb * ddt(V(feedback));

    // A1 and A2, each input error against its output swing, common mode and slew of its output
    error1 = input_error(V(swing1), a1_e0, a1_e1, a1_e2, a1_e3, swing_in)
      - a1_rho * (V(INP, VSS) - vq) + trim;
    error2 = input_error(V(swing2), a2_e0, a2_e1, a2_e2, a2_e3, swing_in)
      - a2_rho * (V(INN, VSS) - vq);
    I(swing1) <+ V(INP, VSS) + V(noise) - feedback1 - error1 - ddt(V(swing1)) / (`M_TWO_PI * a1_gbw);
    I(swing2) <+ V(INN, VSS) - feedback2 - error2 - ddt(V(swing2)) / (`M_TWO_PI * a2_gbw);

    // A3 on the difference network
    pos = (out1 * r4b + V(REF, VSS) * r3b) / (r3b + r4b);
    neg = (out2 * r4a + (V(REF, VSS) + q3 + V(swing3)) * r3a) / (r3a + r4a);
    error3 = input_error(V(swing3), a3_e0, a3_e1, a3_e2, a3_e3, swing_out);
    I(swing3) <+ pos - neg - error3 - ddt(V(swing3)) / (`M_TWO_PI * a3_gbw);
    V(OUT, VSS) <+ V(REF, VSS) + q3 + V(swing3);

    // REF feeds R4b and R3b into OUT1 and both trim ladders; the inputs and the supply draw fixed currents
    I(REF, VSS) <+ (V(REF, VSS) - out1) / (r3b + r4b) + 2.0 * iref_trim;
    I(INP, VSS) <+ ib;
    I(INN, VSS) <+ ib;
    I(VDD, VSS) <+ idd;
  end
endmodule
