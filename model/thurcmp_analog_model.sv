// Real-number model of thurcmp_analog: decision, delay of both output edges and supply current.
`timescale 1ns/1ps

module thurcmp_analog_model #(
  parameter string PARAMS = ""  // parameter file, else +thurcmp_params=FILE
) (
  input  real        INP,
  input  real        INN,
  input  logic [2:0] CODE_Q,
  input  logic [1:0] HYST_Q,   // hysteresis level, 0 none
  input  logic       PDI,      // high: powered down, OUT low
  input  logic       HOLD,     // high: OUT held low
  output logic       OUT,
  output real        IDD_UA    // supply current of the analog path and IREF at the present code, uA
);

  localparam int RISE = 0;
  localparam int FALL = 1;
  localparam int LOW = 0;   // vcm_low end of the common mode
  localparam int HIGH = 1;  // vcm_high end
  localparam int OD_SMALL = 0;
  localparam int OD_LARGE = 1;
  localparam int POINTS = 13;
  localparam int LEVELS = 4;  // HYST 0 to 3
  localparam int CODE_LOW = 0;  // codes of the hysteresis block runs
  localparam int CODE_HIGH = 7;

  // Distances of OUT1 past the trip in the stage-2 table, as the parameter names spell them
  function automatic string out1_past_name(input int point);
    case (point)
      0: return "0.01";
      1: return "0.02";
      2: return "0.03";
      3: return "0.04";
      4: return "0.05";
      5: return "0.06";
      6: return "0.08";
      7: return "0.1";
      8: return "0.12";
      9: return "0.14";
      10: return "0.17";
      11: return "0.2";
      default: return "0.25";
    endcase
  endfunction

  function automatic real out1_past(input int point);
    string name;
    name = out1_past_name(point);
    return name.atoreal();
  endfunction

  // PARAMETER FILE
  string names[$];
  real values[$];
  string file_name;
  bit loaded = 0;

  function automatic real parameter_value(input string name);
    foreach (names[index])
      if (names[index] == name) return values[index];
    $fatal(1, "thurcmp_analog_model: %s has no parameter %s", file_name, name);
    return 0.0;
  endfunction

  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  // Returns the text before any comment, without surrounding blanks.
  function automatic string stripped(input string line);
    int first;
    int last;
    int comment;
    comment = line.len();
    for (int index = 0; index < line.len(); index++)
      if (line[index] == "#") begin
        comment = index;
        break;
      end
    first = 0;
    while (first < comment && is_space(line[first])) first++;
    last = comment - 1;
    while (last >= first && is_space(line[last])) last--;
    if (last < first) return "";
    return line.substr(first, last);
  endfunction

  task automatic read_parameters();
    int file;
    int line_number;
    int count;
    string line;
    string text;
    string name;
    string number;
    string extra;
    real value;

    file_name = PARAMS;
    if (file_name == "" && !$value$plusargs("thurcmp_params=%s", file_name))
      $fatal(1, "thurcmp_analog_model: no parameter file (+thurcmp_params=FILE or PARAMS)");
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "thurcmp_analog_model: cannot open %s", file_name);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      text = stripped(line);
      if (text == "") continue;

      // A line is a name and a number, nothing more.
      name = "";
      number = "";
      extra = "";
      count = $sscanf(text, "%s %s %s", name, number, extra);
      if (count != 2) $fatal(1, "thurcmp_analog_model: %s line %0d: '%s' is not 'name value'", file_name, line_number, text);
      extra = "";
      count = $sscanf(number, "%f%s", value, extra);
      if (count != 1 || !valid_number(number))
        $fatal(1, "thurcmp_analog_model: %s line %0d: '%s' is not a number", file_name, line_number, number);
      foreach (names[index])
        if (names[index] == name) $fatal(1, "thurcmp_analog_model: %s line %0d: %s given twice", file_name, line_number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  // Plain decimal with an optional exponent, as the model bench writes it.
  function automatic bit valid_number(input string text);
    int index;
    int digits;
    index = 0;
    digits = 0;
    if (index < text.len() && (text[index] == "-" || text[index] == "+")) index++;
    while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin index++; digits++; end
    if (index < text.len() && text[index] == ".") begin
      index++;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin index++; digits++; end
    end
    if (digits == 0) return 0;
    if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < text.len() && (text[index] == "-" || text[index] == "+")) index++;
      digits = 0;
      while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin index++; digits++; end
      if (digits == 0) return 0;
    end
    return index == text.len();
  endfunction

  // PARAMETERS
  real vcm_end[2];
  real od_point[2];                // overdrives of the block runs, V
  real idd_code[8];                // uA
  real idd_powered_down;           // uA
  real trip_offset[8][2];          // input trip less INN, V
  real out1_trip[8];               // stage-2 trip on OUT1, V
  real out1_rest[8][2][2];         // OUT1 before the step, [code][vcm][direction], V
  real c_out1[8][2][2];            // F
  real i1[8][2][2][2];             // stage-1 current over the travel, [code][vcm][direction][od], A
  real i1_trip[8][2][2][2];        // stage-1 current at the stage-2 trip, A
  real a1[8][2][2][2];             // stage-1 gain at the overdrive, V/V
  real i2_table[8][2][POINTS];     // into OUT2 with OUT1 past the trip, [code][direction][point], A
  real c_out2[8][2];               // [code][direction], F
  real dv_out2[8][2];              // OUT2 from rest to the inverter's trip, V
  real t_out[8][2];                // s
  real hyst_shift[LEVELS][2][2][2];  // trip less the HYST 0 trip, [level][code end][vcm][direction], V

  function automatic string direction_name(input int direction);
    return direction == RISE ? "rise" : "fall";
  endfunction

  function automatic string vcm_name(input int vcm);
    return vcm == LOW ? "low" : "high";
  endfunction

  function automatic string od_name(input int od);
    return od == OD_SMALL ? "od5" : "od10";
  endfunction

  task automatic load_parameters();
    string tail;
    read_parameters();
    vcm_end[LOW] = parameter_value("vcm_low_v");
    vcm_end[HIGH] = parameter_value("vcm_high_v");
    od_point[OD_SMALL] = parameter_value("od5_v");
    od_point[OD_LARGE] = parameter_value("od10_v");
    idd_powered_down = parameter_value("idd_pd_ua");
    for (int code = 0; code < 8; code++) begin
      idd_code[code] = parameter_value($sformatf("idd_code%0d_ua", code));
      out1_trip[code] = parameter_value($sformatf("out1_trip_code%0d_v", code));
      for (int direction = RISE; direction <= FALL; direction++) begin
        tail = $sformatf("%s_code%0d", direction_name(direction), code);
        c_out2[code][direction] = 1e-15 * parameter_value({"c_out2_", tail, "_ff"});
        dv_out2[code][direction] = parameter_value({"dv_out2_", tail, "_v"});
        t_out[code][direction] = 1e-9 * parameter_value({"t_out_", tail, "_ns"});
        for (int point = 0; point < POINTS; point++)
          i2_table[code][direction][point] = 1e-6 * parameter_value({"i2_", tail, "_at", out1_past_name(point), "_ua"});
      end
      for (int vcm = LOW; vcm <= HIGH; vcm++) begin
        trip_offset[code][vcm] = 1e-3 * parameter_value($sformatf("trip_code%0d_%s_mv", code, vcm_name(vcm)));
        for (int direction = RISE; direction <= FALL; direction++) begin
          tail = $sformatf("%s_code%0d_%s", direction_name(direction), code, vcm_name(vcm));
          out1_rest[code][vcm][direction] = parameter_value({"out1_rest_", tail, "_v"});
          c_out1[code][vcm][direction] = 1e-15 * parameter_value({"c_out1_", tail, "_ff"});
          for (int od = OD_SMALL; od <= OD_LARGE; od++) begin
            tail = $sformatf("%s_%s_code%0d_%s", direction_name(direction), od_name(od), code, vcm_name(vcm));
            i1[code][vcm][direction][od] = 1e-6 * parameter_value({"i1_", tail, "_ua"});
            i1_trip[code][vcm][direction][od] = 1e-6 * parameter_value({"i1_trip_", tail, "_ua"});
            a1[code][vcm][direction][od] = parameter_value({"a1_", tail});
          end
        end
      end
    end

    // HYST 0 is the single trip, so only levels 1 to 3 have parameters.
    for (int level = 1; level < LEVELS; level++)
      for (int end_index = 0; end_index < 2; end_index++)
        for (int vcm = LOW; vcm <= HIGH; vcm++)
          for (int direction = RISE; direction <= FALL; direction++) begin
            tail = $sformatf("%s_h%0d_code%0d_%s", direction_name(direction), level,
                             end_index == 0 ? CODE_LOW : CODE_HIGH, vcm_name(vcm));
            hyst_shift[level][end_index][vcm][direction] = 1e-3 * parameter_value({"hyst_", tail, "_mv"});
          end
    loaded = 1;
  endtask

  // INTERPOLATION
  // Linear in the common mode between its two ends, held outside them.
  function automatic real in_vcm(input real at_low, input real at_high, input real vcm);
    real share;
    share = (vcm - vcm_end[LOW]) / (vcm_end[HIGH] - vcm_end[LOW]);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    return at_low + share * (at_high - at_low);
  endfunction

  // Linear in the overdrive through both block runs. Beyond them it is extrapolated, and the
  // caller bounds the result.
  function automatic real in_od(input real at_small, input real at_large, input real vod);
    return at_small + (vod - od_point[OD_SMALL]) * (at_large - at_small) / (od_point[OD_LARGE] - od_point[OD_SMALL]);
  endfunction

  function automatic real stage_value(input real low_small, input real high_small, input real low_large,
                                      input real high_large, input real vcm, input real vod);
    return in_od(in_vcm(low_small, high_small, vcm), in_vcm(low_large, high_large, vcm), vod);
  endfunction

  // Shift of the active trip for a level, in the common mode as the trip offset and linear in
  // the code between the two codes of the block runs, as the bias current is.
  function automatic real trip_shift(input int level, input int code, input int direction, input real vcm);
    real at_low_code, at_high_code;
    at_low_code = in_vcm(hyst_shift[level][0][LOW][direction], hyst_shift[level][0][HIGH][direction], vcm);
    at_high_code = in_vcm(hyst_shift[level][1][LOW][direction], hyst_shift[level][1][HIGH][direction], vcm);
    return at_low_code + (at_high_code - at_low_code) * (code - CODE_LOW) / real'(CODE_HIGH - CODE_LOW);
  endfunction

  function automatic real max_real(input real a, input real b);
    return a > b ? a : b;
  endfunction

  function automatic real min_real(input real a, input real b);
    return a < b ? a : b;
  endfunction

  // STAGE 2
  // OUT1 passes the trip with slope S1 and is held once it is `held` past it. The current into
  // OUT2 is piecewise linear in OUT1's distance past the trip, with a transconductance gm2 on
  // each piece, so that on a piece the charge grows as I t + gm2 S1 t^2 / 2. Returns the time to
  // move C_OUT2 dV_OUT2. With one piece from zero it is sqrt(2 C_OUT2 dV_OUT2 / (gm2 S1)).
  function automatic real stage2_time(input int code, input int direction, input real S1, input real held,
                                      input real charge_needed);
    real past, current, next_past, next_current, gm2, piece_time, piece_charge;
    real time_so_far, charge_so_far, rest;
    past = 0.0;
    current = 0.0;
    time_so_far = 0.0;
    charge_so_far = 0.0;
    for (int point = 0; point < POINTS && past < held; point++) begin
      next_past = min_real(out1_past(point), held);
      next_current = current + (i2_table[code][direction][point] - current) * (next_past - past) / (out1_past(point) - past);
      gm2 = (next_current - current) / (next_past - past);
      piece_time = (next_past - past) / S1;
      piece_charge = current * piece_time + gm2 * S1 * piece_time * piece_time / 2.0;
      if (charge_so_far + piece_charge >= charge_needed) begin
        rest = charge_needed - charge_so_far;
        if (gm2 * S1 > 0.0)
          return time_so_far + (-current + $sqrt(current * current + 2.0 * gm2 * S1 * rest)) / (gm2 * S1);
        return time_so_far + rest / current;
      end
      time_so_far += piece_time;
      charge_so_far += piece_charge;
      past = next_past;
      current = next_current;
    end

    // OUT1 held, or beyond the table
    return time_so_far + (charge_needed - charge_so_far) / current;
  endfunction

  // DELAY EQUATION
  // t = C_OUT1 dV_OUT1 / I_1(Vod) + t_2 + t_out, where stage 2 is driven by OUT1's ramp of slope
  // S1 = I_1 / C_OUT1 through the trip until OUT1 is held at A1 Vod past it.
  function automatic real delay_seconds(input int code, input int direction, input real vcm, input real vod);
    real C_OUT1, dV_OUT1, I_1, I_1_trip, S1, A1, held, bound;
    real C_OUT2, dV_OUT2, t_1, t_2;

    C_OUT1 = in_vcm(c_out1[code][LOW][direction], c_out1[code][HIGH][direction], vcm);
    dV_OUT1 = in_vcm(out1_rest[code][LOW][direction], out1_rest[code][HIGH][direction], vcm) - out1_trip[code];
    if (dV_OUT1 < 0.0) dV_OUT1 = -dV_OUT1;

    // Currents and gains never fall below a tenth of their value in the block runs, so that an
    // overdrive far outside them keeps a finite delay.
    I_1 = stage_value(i1[code][LOW][direction][OD_SMALL], i1[code][HIGH][direction][OD_SMALL],
                      i1[code][LOW][direction][OD_LARGE], i1[code][HIGH][direction][OD_LARGE], vcm, vod);
    I_1 = max_real(I_1, 0.1 * in_vcm(i1[code][LOW][direction][OD_SMALL], i1[code][HIGH][direction][OD_SMALL], vcm));
    I_1_trip = stage_value(i1_trip[code][LOW][direction][OD_SMALL], i1_trip[code][HIGH][direction][OD_SMALL],
                           i1_trip[code][LOW][direction][OD_LARGE], i1_trip[code][HIGH][direction][OD_LARGE], vcm, vod);
    I_1_trip = max_real(I_1_trip, 0.1 * in_vcm(i1_trip[code][LOW][direction][OD_SMALL], i1_trip[code][HIGH][direction][OD_SMALL], vcm));
    A1 = stage_value(a1[code][LOW][direction][OD_SMALL], a1[code][HIGH][direction][OD_SMALL],
                     a1[code][LOW][direction][OD_LARGE], a1[code][HIGH][direction][OD_LARGE], vcm, vod);
    A1 = max_real(A1, 0.1 * in_vcm(a1[code][LOW][direction][OD_LARGE], a1[code][HIGH][direction][OD_LARGE], vcm));

    // OUT1 is held where stage 1 balances, and never beyond the clamp on the far side.
    bound = in_vcm(out1_rest[code][LOW][1 - direction], out1_rest[code][HIGH][1 - direction], vcm) - out1_trip[code];
    if (bound < 0.0) bound = -bound;
    held = min_real(A1 * vod, bound);

    C_OUT2 = c_out2[code][direction];
    dV_OUT2 = dv_out2[code][direction];

    t_1 = C_OUT1 * dV_OUT1 / I_1;
    S1 = I_1_trip / C_OUT1;
    t_2 = stage2_time(code, direction, S1, held, C_OUT2 * dV_OUT2);
    return t_1 + t_2 + t_out[code][direction];
  endfunction

  // DECISION
  // A crossing of the trip moves `settled`, the decision at the input of the output stage,
  // after t_1 + t_2. While that delay runs, every input change sets its end again from the
  // overdrive at that time, and a change back across the trip cancels it. HOLD clamps only the
  // output stage, so the path keeps deciding behind it.
  // With hysteresis the trip is the rising one while `settled` is low and the falling one while
  // it is high, as the circuit steers its hysteresis current from OUT2. A pending crossing does
  // not move the trip, so a short excursion past it is cancelled at the same trip.
  bit decision = 0;                // the comparison itself, without delay
  logic settled = 1'b0;
  bit pending = 0;
  realtime crossing_time;
  realtime due_time;
  int generation = 0;
  real vcm_now;
  real offset_now;
  int code_now = 7;
  int level_now = 0;

  task automatic wait_and_settle(input int this_generation, input realtime due, input bit level);
    #(due - $realtime);
    if (this_generation == generation) begin
      settled = level;
      pending = 0;
    end
  endtask

  initial begin
    OUT = 0;
    IDD_UA = 0.0;
    load_parameters();
  end

  always @(INP, INN, CODE_Q, HYST_Q, PDI, settled, loaded) begin
    bit wanted;
    real vod;
    int direction;
    if (loaded) begin
      code_now = (^CODE_Q) === 1'bx ? 7 : CODE_Q;
      level_now = (^HYST_Q) === 1'bx ? 0 : HYST_Q;
      vcm_now = (INP + INN) / 2.0;
      offset_now = in_vcm(trip_offset[code_now][LOW], trip_offset[code_now][HIGH], vcm_now)
                   + trip_shift(level_now, code_now, settled === 1'b1 ? FALL : RISE, vcm_now);
      wanted = (INP - INN) > offset_now;
      vod = INP - INN - offset_now;
      if (vod < 0.0) vod = -vod;

      // An unknown PDI or code takes the current of code 7, the largest.
      IDD_UA = PDI === 1'b1 ? idd_powered_down : idd_code[code_now];

      generation++;
      if (PDI === 1'b1) begin
        pending = 0;
        decision = wanted;
        settled = 1'b0;
      end else if ((^{PDI, CODE_Q, HYST_Q}) === 1'bx) begin
        pending = 0;
        decision = wanted;
        settled = 1'bx;
      end else if (wanted !== settled) begin
        if (!pending || wanted != decision) crossing_time = $realtime;
        decision = wanted;
        pending = 1;
        direction = wanted ? RISE : FALL;
        due_time = crossing_time + 1e9 * (delay_seconds(code_now, direction, vcm_now, vod) - t_out[code_now][direction]);
        if (due_time < $realtime) due_time = $realtime;
        fork
          wait_and_settle(generation, due_time, wanted);
        join_none
      end else begin
        pending = 0;
        decision = wanted;
      end
    end
  end

  // OUTPUT STAGE
  // PDI and HOLD force OUT low at once. Otherwise OUT follows the settled decision after t_out,
  // which is all that a release of HOLD costs once the path has decided.
  int output_generation = 0;

  task automatic wait_and_drive(input int this_generation, input realtime due, input bit level);
    #(due - $realtime);
    if (this_generation == output_generation)
      OUT = level;
  endtask

  always @(settled, PDI, HOLD, loaded) begin
    if (loaded) begin
      output_generation++;
      if (PDI === 1'b1 || HOLD === 1'b1) begin
        OUT = 1'b0;
      end else if ((^{PDI, HOLD, settled}) === 1'bx) begin
        OUT = 1'bx;
      end else if (settled !== OUT) begin
        fork
          wait_and_drive(output_generation, $realtime + 1e9 * t_out[code_now][settled ? RISE : FALL], settled);
        join_none
      end
    end
  end

endmodule
