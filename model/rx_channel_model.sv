module rx_channel_model #(
  parameter int SUBSTEPS = 2
) (
  input  logic       clk,
  input  logic       tx, chop, cph, int_rst, int_os, int_cal, int_hold, cmp_clk,
  input  logic [4:0] bits_a, bits_b,
  input  logic       half_a, half_b,
  input  logic [2:0] lead,
  input  real        cm_a_ff,
  input  real        cm_b_ff,
  input  real        vcom,
  output real        out_p,
  output real        out_n,
  output logic       cmp
);

  localparam real CLK_PERIOD = 1.0 / 25.6e6;
  localparam real H = CLK_PERIOD / SUBSTEPS;
  localparam int SECTIONS = 10;

  // parameter names, in file order
  localparam int COUNT = 43;
  function automatic string name_of(int i);
    case (i)
      0:  return "vdd";
      1:  return "vtx";
      2:  return "tx_r";
      3:  return "tx_edge";
      4:  return "line_r";
      5:  return "line_c";
      6:  return "display_c";
      7:  return "display_mismatch";
      8:  return "pad_c";
      9:  return "pin_bias_r";
      10: return "cm_section";
      11: return "cin";
      12: return "rfb";
      13: return "cfb";
      14: return "ca_tau";
      15: return "buffer_gain";
      16: return "buffer_tau";
      17: return "buffer_tau2";
      18: return "rint";
      19: return "cint";
      20: return "cint_cal";
      21: return "int_gain";
      22: return "lead_c";
      23: return "lead_step_c";
      24: return "lead_r";
      25: return "cancel_a_bit0_q";
      26: return "cancel_a_bit1_q";
      27: return "cancel_a_bit2_q";
      28: return "cancel_a_bit3_q";
      29: return "cancel_a_bit4_q";
      30: return "cancel_a_half_q";
      31: return "cancel_b_bit0_q";
      32: return "cancel_b_bit1_q";
      33: return "cancel_b_bit2_q";
      34: return "cancel_b_bit3_q";
      35: return "cancel_b_bit4_q";
      36: return "cancel_b_half_q";
      37: return "cancel_array_c";
      38: return "cancel_edge";
      39: return "offset_v";
      40: return "cmp_offset_v";
      41: return "decision_noise_v";
      42: return "swing_v";
      default: return "";
    endcase
  endfunction

  real value [0:COUNT-1];
  bit  given [0:COUNT-1];

  function automatic int index_of(string name);
    for (int i = 0; i < COUNT; i++)
      if (name_of(i) == name) return i;
    return -1;
  endfunction

  real vdd, vtx, tx_r, tx_edge, line_r, line_c, display_c, display_mismatch, pad_c, pin_bias_r;
  real cin, rfb, cfb, ca_tau, buffer_gain, buffer_tau, buffer_tau2, rint, cint, cint_cal, int_gain;
  real lead_c, lead_step_c, lead_r;
  real cancel_a_bit_q [0:4], cancel_b_bit_q [0:4];
  real cancel_a_half_q, cancel_b_half_q, cancel_array_c, cancel_edge;
  real offset_v, cmp_offset_v, decision_noise_v, swing_v;
  int  cm_section;
  bit  ready = 0;

  // parameter file
  string words [$];
  int unsigned noise_state;

  task split(input string line);
    byte c;
    int start;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : 8'd32;
      if (c == "#") begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        return;
      end
      // any control character or space ends a word
      if (c <= 8'd32) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic bit numeric(string word);
    byte c;
    bit digit;
    digit = 0;
    for (int i = 0; i < word.len(); i++) begin
      c = word[i];
      if (c >= "0" && c <= "9") digit = 1;
      else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 0;
    end
    return digit;
  endfunction

  task automatic read_parameters();
    string file, line;
    int fd, row, k, seed;
    real number;
    if (!$value$plusargs("model_params=%s", file))
      $fatal(1, "rx_channel_model: no +model_params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "rx_channel_model: cannot open %s", file);
    row = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      row++;
      split(line);
      if (words.size() == 0) continue;
      if (words.size() != 2)
        $fatal(1, "rx_channel_model: %s:%0d: expected 'name value'", file, row);
      k = index_of(words[0]);
      if (k < 0)
        $fatal(1, "rx_channel_model: %s:%0d: unknown parameter %s", file, row, words[0]);
      if (!numeric(words[1]) || $sscanf(words[1], "%f", number) != 1)
        $fatal(1, "rx_channel_model: %s:%0d: %s is not a number", file, row, words[1]);
      value[k] = number;
      given[k] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++) begin
      if (!given[i])
        $fatal(1, "rx_channel_model: %s has no %s", file, name_of(i));
      if ($value$plusargs({name_of(i), "=%f"}, number))
        value[i] = number;
    end
    seed = 1;
    if ($value$plusargs("model_seed=%d", seed)) ;
    noise_state = (seed == 0) ? 32'h9e3779b9 : seed;
  endtask

  function automatic real p(string name);
    return value[index_of(name)];
  endfunction

  // decision noise: xorshift and Box-Muller, the same stream in every simulator
  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return (real'(noise_state) + 1.0) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
  endfunction

  // state
  real v [0:1][0:SECTIONS];          // line voltages, node 0 is the pin
  real c_node [0:1][0:SECTIONS];     // capacitance of each node
  real c_cm [0:1];
  real c_display [0:1];
  real lower [0:1][0:SECTIONS];      // factored tridiagonal of (C + hG/2)
  real pivot [0:1][0:SECTIONS];
  real cm_now [0:1];
  real tx_source, tx_line, rail;
  real ca_ideal, ca_out, buffer_out, buffer_slope, lead_v, out_diff;
  bit  running, frame_swing;
  int  swing_flags = 0;

  initial begin
    read_parameters();
    vdd = p("vdd");
    vtx = p("vtx");
    tx_r = p("tx_r");
    tx_edge = p("tx_edge");
    line_r = p("line_r");
    line_c = p("line_c");
    display_c = p("display_c");
    display_mismatch = p("display_mismatch");
    pad_c = p("pad_c");
    pin_bias_r = p("pin_bias_r");
    cm_section = $rtoi(p("cm_section") + 0.5);
    cin = p("cin");
    rfb = p("rfb");
    cfb = p("cfb");
    ca_tau = p("ca_tau");
    buffer_gain = p("buffer_gain");
    buffer_tau = p("buffer_tau");
    buffer_tau2 = p("buffer_tau2");
    rint = p("rint");
    cint = p("cint");
    cint_cal = p("cint_cal");
    int_gain = p("int_gain");
    lead_c = p("lead_c");
    lead_step_c = p("lead_step_c");
    lead_r = p("lead_r");
    for (int k = 0; k < 5; k++) begin
      cancel_a_bit_q[k] = p($sformatf("cancel_a_bit%0d_q", k));
      cancel_b_bit_q[k] = p($sformatf("cancel_b_bit%0d_q", k));
    end
    cancel_a_half_q = p("cancel_a_half_q");
    cancel_b_half_q = p("cancel_b_half_q");
    cancel_array_c = p("cancel_array_c");
    cancel_edge = p("cancel_edge");
    offset_v = p("offset_v");
    cmp_offset_v = p("cmp_offset_v");
    decision_noise_v = p("decision_noise_v");
    swing_v = p("swing_v");
    if (cm_section < 0 || cm_section > SECTIONS)
      $fatal(1, "rx_channel_model: cm_section must lie in 0..%0d", SECTIONS);
    if (line_r <= 0 || line_c <= 0 || cin <= 0 || rfb <= 0 || cfb <= 0 || rint <= 0 || cint_cal <= 0
        || cint <= 0 || int_gain <= 0 || lead_r <= 0 || tx_edge <= 0 || cancel_edge <= 0 || ca_tau < 0 || buffer_tau < 0 || buffer_tau2 < 0
        || pin_bias_r <= 0 || decision_noise_v < 0)
      $fatal(1, "rx_channel_model: a parameter that must be positive is not");

    for (int line = 0; line < 2; line++)
      for (int k = 0; k <= SECTIONS; k++)
        v[line][k] = 0.0;
    c_display[0] = display_c;
    c_display[1] = display_c * (1.0 + display_mismatch);
    cm_now[0] = -1.0;
    cm_now[1] = -1.0;
    tx_source = 0.0;
    tx_line = 0.0;
    rail = 0.0;
    ca_ideal = 0.0;
    ca_out = 0.0;
    buffer_out = 0.0;
    buffer_slope = 0.0;
    lead_v = 0.0;
    out_diff = 0.0;
    running = 0;
    frame_swing = 0;
    cmp = 0;
    out_p = vdd / 2;
    out_n = vdd / 2;
    ready = 1;
  end

  final $display("swing_flags = %0d", swing_flags);

  // ladder matrix (C + hG/2), factored again whenever cm moves
  task automatic factor(int line);
    real g;
    for (int k = 0; k <= SECTIONS; k++) begin
      if (k == 0) c_node[line][k] = pad_c + cin + cancel_array_c;
      else c_node[line][k] = line_c + c_display[line];
      if (k == cm_section) c_node[line][k] += c_cm[line];
    end
    for (int k = 0; k <= SECTIONS; k++) begin
      g = (k == 0) ? 1.0 / pin_bias_r : 0.0;
      if (k > 0) g += 1.0 / line_r;
      if (k < SECTIONS) g += 1.0 / line_r;
      if (k == 0) pivot[line][k] = c_node[line][k] + H / 2.0 * g;
      else begin
        lower[line][k] = (-H / 2.0 / line_r) / pivot[line][k - 1];
        pivot[line][k] = c_node[line][k] + H / 2.0 * g - lower[line][k] * (-H / 2.0 / line_r);
      end
    end
  endtask

  // trapezoidal step of one line: (C + hG/2) v' = (C - hG/2) v + injected charge.
  // backward Euler at this step brought the far end's charge to the pin too early, because the
  // ladder's fast modes lie between 2 and 60 ns
  task automatic step_line(int line, real dq_tx, real dq_display, real dq_cancel);
    real rhs [0:SECTIONS];
    real current;
    for (int k = 0; k <= SECTIONS; k++) begin
      current = (k == 0) ? v[line][k] / pin_bias_r : (v[line][k] - v[line][k - 1]) / line_r;
      if (k < SECTIONS) current += (v[line][k] - v[line][k + 1]) / line_r;
      rhs[k] = c_node[line][k] * v[line][k] - H / 2.0 * current + c_display[line] * dq_display * (k > 0);
      if (k == cm_section) rhs[k] += dq_tx;
    end
    rhs[0] += dq_cancel;
    for (int k = 1; k <= SECTIONS; k++)
      rhs[k] -= lower[line][k] * rhs[k - 1];
    v[line][SECTIONS] = rhs[SECTIONS] / pivot[line][SECTIONS];
    for (int k = SECTIONS - 1; k >= 0; k--)
      v[line][k] = (rhs[k] + (H / 2.0 / line_r) * v[line][k + 1]) / pivot[line][k];
  endtask

  function automatic real slew(real level, real target, real rate);
    if (target > level) return (level + rate > target) ? target : level + rate;
    return (level - rate < target) ? target : level - rate;
  endfunction

  // one clk cycle with the inputs that held over it
  real vcom_last = 0.0;

  always @(posedge clk) if (ready) begin
    real pin_a, pin_b, dq_pin, line_old, rail_old, tx_tau, vcom_step;
    real q_a, q_b, c_lead, c_int, lead_new, dq_in;
    real ca_ideal_old, ca_out_old, slope_new;
    bit run;

    if (cm_a_ff * 1e-15 != cm_now[0] || cm_b_ff * 1e-15 != cm_now[1]) begin
      cm_now[0] = cm_a_ff * 1e-15;
      cm_now[1] = cm_b_ff * 1e-15;
      c_cm[0] = cm_now[0];
      c_cm[1] = cm_now[1];
      factor(0);
      factor(1);
    end

    // cancellation charge per unit rail swing on each pin, each set bit with its own charge
    q_a = cancel_a_half_q * half_a;
    q_b = cancel_b_half_q * half_b;
    for (int k = 0; k < 5; k++) begin
      q_a += cancel_a_bit_q[k] * bits_a[k];
      q_b += cancel_b_bit_q[k] * bits_b[k];
    end

    run = !int_rst && !int_os && !int_hold;
    tx_tau = tx_r * (cm_now[0] + cm_now[1]);
    vcom_step = (vcom - vcom_last) / SUBSTEPS;
    vcom_last = vcom;

    for (int s = 0; s < SUBSTEPS; s++) begin
      // tx driver: a 20 ns ramp through 200 ohm into the lines' cm
      line_old = tx_line;
      tx_source = slew(tx_source, tx ? vtx : 0.0, vtx * H / tx_edge);
      tx_line = (tx_tau * tx_line + H * tx_source) / (tx_tau + H);

      // cancellation rail, slewed
      rail_old = rail;
      rail = slew(rail, cph ? 1.0 : 0.0, H / cancel_edge);

      // panel lines
      pin_a = v[0][0];
      pin_b = v[1][0];
      step_line(0, c_cm[0] * (tx_line - line_old), vcom_step, q_a * (rail - rail_old));
      step_line(1, c_cm[1] * (tx_line - line_old), vcom_step, q_b * (rail - rail_old));

      // charge through cin into the charge amplifier's virtual ground
      dq_pin = cin * ((v[0][0] - pin_a) - (v[1][0] - pin_b));

      // charge amplifier rfb || cfb, then its closed-loop pole, trapezoidal like the lines
      ca_ideal_old = ca_ideal;
      ca_out_old = ca_out;
      ca_ideal = ((cfb - H / 2.0 / rfb) * ca_ideal + dq_pin) / (cfb + H / 2.0 / rfb);
      ca_out = ((ca_tau - H / 2.0) * ca_out + H / 2.0 * (ca_ideal_old + ca_ideal)) / (ca_tau + H / 2.0);

      // buffer: gain over 1 + s tau + (s tau2)^2
      slope_new = ((buffer_tau2 * buffer_tau2 - H / 2.0 * (H / 2.0 + buffer_tau)) * buffer_slope
                   + H / 2.0 * (buffer_gain * (ca_out_old + ca_out) - 2.0 * buffer_out))
                  / (buffer_tau2 * buffer_tau2 + H / 2.0 * (H / 2.0 + buffer_tau));
      buffer_out += H / 2.0 * (buffer_slope + slope_new);
      buffer_slope = slope_new;

      // integrator: rint beside the lead branch, chopped into cint, which calibration cuts to cint_cal
      c_int = int_cal ? cint_cal : cint;
      c_lead = lead_c + lead_step_c * lead;
      if (run) begin
        lead_new = (c_lead * lead_v + (H / lead_r) * (buffer_out + offset_v)) / (c_lead + H / lead_r);
        dq_in = H * (buffer_out + offset_v) / rint + c_lead * (lead_new - lead_v);
        lead_v = lead_new;
        // the amplifier's finite gain leaves out_diff / int_gain on the virtual ground, so c_int leaks through rint
        out_diff += (chop ? 1.0 : -1.0) * dq_in / c_int - H * out_diff / (int_gain * rint * c_int);
        if (out_diff > 2.0 * swing_v || out_diff < -2.0 * swing_v) frame_swing = 1;
      end else begin
        // with the input switches open the lead branch discharges through rint, a loop that sends no charge to cint
        lead_v = c_lead * lead_v / (c_lead + H / (lead_r + rint));
        if (int_rst || int_os) out_diff = 0.0;
      end
    end

    // a frame ends when the integrator stops running
    if (running && !run) begin
      if (frame_swing) swing_flags++;
      frame_swing = 0;
    end
    running = run;

    out_p = vdd / 2 + out_diff / 2;
    out_n = vdd / 2 - out_diff / 2;
  end

  // comparator: offset and one draw of decision noise
  always @(posedge cmp_clk) if (ready)
    cmp <= (out_diff + cmp_offset_v + decision_noise_v * gaussian()) > 0.0;

endmodule
