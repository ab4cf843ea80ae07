`timescale 1ps/1ps

module ctrl_tb;

  localparam longint GUARD = 2000;
  localparam int SHOWN = 20;

  logic clk = 1'b0, rst_n = 1'bx, en = 1'b0, cmp_i = 1'b0, cmp_r = 1'b0;
  wire park_i, ovf, valid;
  wire [4:0] code;

  ctrl dut (.*);

`ifdef GATE
  string sdf;
  initial
    if ($value$plusargs("sdf=%s", sdf))
      $sdf_annotate(sdf, dut);
`endif

  // case
  string name = "", near = "";
  bit loaded = 1'b0, has_input = 1'b0;
  longint reference_period, reference_high, reference_first, reference_phase;
  longint input_period, input_high, input_first, input_phase;
  longint clock_period = 0, clock_phase, tolerance = 0, stop = 0;
  longint set_time[$], reference_offset[$], input_offset[$], word_time[$];
  string  set_name[$];
  int     set_value[$], word_code[$], word_ovf[$], lower_code[$], lower_ovf[$];

  int failures = 0, counter_misses = 0;
  int words = 0;

  // first failures of words and counter, each apart
  task automatic fail(input string message);
    failures++;
    if (failures - counter_misses <= SHOWN)
      $display("FAIL %s at %0t ps: %s", name, $time, message);
  endtask

  task automatic miss(input string message);
    failures++;
    counter_misses++;
    if (counter_misses <= SHOWN)
      $display("FAIL %s at %0t ps: %s", name, $time, message);
  endtask

  task automatic bad_case(input string message);
    $display("case error: %s", message);
    $fatal(1, "case file not read");
  endtask

  // case file
  task automatic number(input string text, output longint value, output bit ok);
    int first;
    bit negative;
    negative = text.len() > 1 && text[0] == "-";
    first = negative ? 1 : 0;
    value = 0;
    ok = text.len() > first && text.len() <= first + 18;
    for (int k = first; k < text.len(); k++) begin
      if (text[k] < "0" || text[k] > "9")
        ok = 1'b0;
      value = 10 * value + (text[k] - "0");
    end
    if (negative)
      value = -value;
  endtask

  string text0, text1, text2, text3, text4, text5, text6;

  function automatic string field(input int index);
    case (index)
      1: return text1;
      2: return text2;
      3: return text3;
      4: return text4;
      5: return text5;
      default: return text6;
    endcase
  endfunction

  // Every record is a tag and a fixed number of fields, and every number is checked
  // here, because $sscanf reads "x" as a number.
  task automatic read_case(input string path);
    int file, fields, records, count;
    longint numbers[6], value;
    string line, tag;
    bit ended, ok, good;
    file = $fopen(path, "r");
    if (file == 0)
      bad_case({"cannot open ", path});
    records = 0;
    ended = 1'b0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      if (ended)
        bad_case({"record after the end: ", line});
      fields = $sscanf(line, "%s %s %s %s %s %s %s", text0, text1, text2, text3, text4, text5,
                       text6) - 1;
      tag = text0;
      ok = 1'b1;
      for (int k = 1; k <= fields && k < 7; k++)
        if (!((tag == "case" || tag == "near" || (tag == "input" && field(k) == "none")
               || (tag == "set" && k == 2))))
        begin
          number(field(k), value, good);
          numbers[k - 1] = value;
          ok &= good;
        end

      if (tag == "case" && fields == 1)
        name = text1;
      else if (tag == "reference" && fields == 4)
        {reference_period, reference_high, reference_first, reference_phase} =
          {numbers[0], numbers[1], numbers[2], numbers[3]};
      else if (tag == "input" && fields == 1 && text1 == "none")
        has_input = 1'b0;
      else if (tag == "input" && fields == 4) begin
        {input_period, input_high, input_first, input_phase} =
          {numbers[0], numbers[1], numbers[2], numbers[3]};
        has_input = 1'b1;
      end else if (tag == "clock" && fields == 2)
        {clock_period, clock_phase} = {numbers[0], numbers[1]};
      else if (tag == "tolerance" && fields == 1)
        tolerance = numbers[0];
      else if (tag == "stop" && fields == 1)
        stop = numbers[0];
      else if (tag == "near" && fields == 1)
        near = text1;
      else if (tag == "set" && fields == 3 && (text2 == "en" || text2 == "rst_n")) begin
        set_time.push_back(numbers[0]);
        set_name.push_back(text2);
        set_value.push_back(int'(numbers[2]));
      end else if (tag == "r" && fields == 1)
        reference_offset.push_back(numbers[0]);
      else if (tag == "i" && fields == 1)
        input_offset.push_back(numbers[0]);
      else if (tag == "word" && fields == 5) begin
        word_code.push_back(int'(numbers[0]));
        word_ovf.push_back(int'(numbers[1]));
        lower_code.push_back(int'(numbers[2]));
        lower_ovf.push_back(int'(numbers[3]));
        word_time.push_back(numbers[4]);
      end else if (tag == "end" && fields == 1) begin
        if (numbers[0] != records)
          bad_case($sformatf("end counts %0d records, %0d read", numbers[0], records));
        ended = 1'b1;
      end else
        bad_case({"cannot read ", line});
      if (!ok)
        bad_case({"bad number in ", line});
      records++;
    end
    $fclose(file);
    if (!ended)
      bad_case("no end record");
    if (name == "" || clock_period < 2 || stop <= 0 || tolerance < 0)
      bad_case("case name, clock, tolerance or stop missing");
    if (!(reference_high > 0 && reference_high < reference_period
          && reference_first > reference_period - reference_high))
      bad_case("reference loop timing out of range");
    if (has_input && !(input_high > 0 && input_high < input_period
                       && input_first > input_period - input_high))
      bad_case("input loop timing out of range");
    foreach (reference_offset[k])
      if (4 * (reference_offset[k] < 0 ? -reference_offset[k] : reference_offset[k])
          > reference_period - reference_high)
        bad_case("reference jitter offset out of range");
    foreach (input_offset[k])
      if (4 * (input_offset[k] < 0 ? -input_offset[k] : input_offset[k])
          > input_period - input_high)
        bad_case("input jitter offset out of range");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("case=%s", path))
      bad_case("no +case=FILE");
    read_case(path);
    loaded = 1'b1;
  end

  function automatic longint jitter(input bit reference, input int index);
    if (index >= (reference ? reference_offset.size() : input_offset.size())) begin
      $display("case error: edge %0d has no jitter offset", index);
      $fatal(1, "case file too short");
    end
    return reference ? reference_offset[index] : input_offset[index];
  endfunction

  // host clock
  initial begin
    wait (loaded);
    #(clock_phase);
    forever begin
      clk = 1'b1;
      #(clock_period / 2);
      clk = 1'b0;
      #(clock_period - clock_period / 2);
    end
  end

  // host schedule, with a falling edge of rst_n at the start
  initial begin
    #1 rst_n = 1'b0;
    wait (loaded);
    foreach (set_time[k]) begin
      #(set_time[k] - $time);
      if (set_name[k] == "en")
        en = set_value[k] != 0;
      else
        rst_n = set_value[k] != 0;
    end
  end

  // reference loop, free-running
  longint reference_rise = -1;

  initial begin
    longint next, low;
    int index;
    wait (loaded);
    low = reference_period - reference_high;
    index = 0;
    next = reference_phase + jitter(1'b1, index);
    forever begin
      #(next - $time);
      cmp_r = 1'b1;
      reference_rise = $time;
      index++;
      next = $time + reference_period + jitter(1'b1, index);
      #(next - low - $time);
      cmp_r = 1'b0;
    end
  end

  // input loop, parked at its upper turning point while park_i holds it
  longint input_rise = -1, park_rise = -1, park_fall = -1;
  longint release_delay = 0;
  int releases = 0;

  always @(posedge park_i)
    park_rise = $time;

  always @(negedge park_i) begin
    park_fall = $time;
    if (rst_n === 1'b1) begin
      releases++;
      if ($time - reference_rise > release_delay)
        release_delay = $time - reference_rise;
    end
  end

  initial begin
    longint next, low;
    int index;
    wait (loaded);
    if (has_input) begin
      low = input_period - input_high;
      index = 0;
      next = input_phase + jitter(1'b0, index);
      forever begin
        #(next - $time);
        cmp_i = 1'b1;
        input_rise = $time;
        index++;
        next = $time + input_period + jitter(1'b0, index);
        #(next - low - $time);

        // A park during the high phase holds the ramp at its upper turning point, and the
        // first period runs from the fall of park_i.
        if (park_rise >= input_rise) begin
          wait (park_i === 1'b0);
          next = park_fall + input_first + jitter(1'b0, index);
          if (next - low > $time)
            #(next - low - $time);
        end
        cmp_i = 1'b0;
      end
    end
  end

  // input edges just ahead of a reference edge
  int near_edges = 0;
  longint closest_lead = -1;

  always @(posedge cmp_r)
    if (input_rise >= 0 && $time - input_rise < GUARD) begin
      near_edges++;
      if (closest_lead < 0 || $time - input_rise < closest_lead)
        closest_lead = $time - input_rise;
    end

  // input counter outputs, msb first. a routed netlist keeps them as escaped nets and passes
  // them in as +define+COUNTER
`ifndef COUNTER
`define COUNTER dut.edges
`endif

  // one bit per counted cmp_i edge
  // a snapshot from the cmp_r domain must never read a half-moved word, so each cmp_i edge with
  // rst_n high must move exactly one bit, once, before the next edge or the end of the run. an
  // edge cut by a reset is not judged, and an unknown bit fails its edge
  logic [7:0] counter_last;
  longint counter_edge = -1;
  int counter_moves = 0, counter_edges = 0;
  bit counter_armed = 1'b0, counter_unknown = 1'b0;

  // bit by bit, because Icarus miscounts $countones of an expression
  always @(`COUNTER) begin
    logic [7:0] now;
    now = `COUNTER;
    if ((^now) === 1'bx || (^counter_last) === 1'bx)
      counter_unknown = 1'b1;
    else
      foreach (now[k])
        if (now[k] != counter_last[k])
          counter_moves++;
    counter_last = now;
  end

  always @(rst_n)
    if (rst_n !== 1'b1)
      counter_armed = 1'b0;

  task automatic judge_counter();
    if (counter_armed) begin
      counter_edges++;
      if (counter_unknown)
        miss($sformatf("input counter unknown (%b) after the cmp_i edge at %0d ps", `COUNTER,
                       counter_edge));
      else if (counter_moves != 1)
        miss($sformatf("input counter moved %0d bits after the cmp_i edge at %0d ps",
                       counter_moves, counter_edge));
    end
    counter_armed = 1'b0;
  endtask

  always @(posedge cmp_i) begin
    judge_counter();
    counter_armed = rst_n === 1'b1;
    counter_edge = $time;
    counter_moves = 0;
    counter_unknown = 1'b0;
  end

  // Every word must match the model's, in order and in number. The model marks a word
  // whose window ended within 2 ns of an input edge, and there the word one count lower
  // is also accepted: the snapshot of the Gray-coded counter may miss that last edge, and
  // can never see a half-moved word. A valid may come within the case's tolerance of the
  // model's time, because a clock edge that coincides with the store edge can pass the
  // toggle one cycle later.
  logic [5:0] last_output = '0;
  bit reset_seen = 1'b0;

  always @(negedge rst_n)
    reset_seen = 1'b1;

  int lower_words = 0, wrong_words = 0;
  longint valid_shift = 0;

  always @(negedge clk) begin
    longint rose, shift;
    if ((^{park_i, code, ovf, valid}) === 1'bx)
      fail($sformatf("unknown output park_i %b code %b ovf %b valid %b", park_i, code, ovf,
                     valid));
    else if (valid) begin
      rose = $time - clock_period / 2;
      if (words >= word_code.size())
        fail($sformatf("word %0d (code %0d ovf %0d) beyond the model's %0d", words, code, ovf,
                       word_code.size()));
      else begin
        if (!(code == word_code[words] && ovf == word_ovf[words])) begin
          if (code == lower_code[words] && ovf == lower_ovf[words])
            lower_words++;
          else begin
            wrong_words++;
            fail($sformatf("word %0d is code %0d ovf %0d, model %0d %0d (or %0d %0d)", words,
                           code, ovf, word_code[words], word_ovf[words], lower_code[words],
                           lower_ovf[words]));
          end
        end
        shift = rose - word_time[words];
        if (shift < 0)
          shift = -shift;
        if (shift > tolerance)
          fail($sformatf("word %0d valid at %0d ps, model %0d ps", words, rose,
                         word_time[words]));
        if (shift > valid_shift)
          valid_shift = shift;
      end
      words++;
    end else if ({code, ovf} !== last_output && !reset_seen)
      fail($sformatf("code %0d ovf %0d changed without valid", code, ovf));
    last_output = {code, ovf};
    reset_seen = !rst_n;
  end

  initial begin
    wait (loaded);
    #(stop);
    if ($time - counter_edge >= GUARD)
      judge_counter();
    for (int missing = words; missing < word_code.size(); missing++)
      fail($sformatf("word %0d of the model's %0d never came", missing, word_code.size()));
    $display("case = %s", name);
    $display("words = %0d", words);
    $display("expected_words = %0d", word_code.size());
    $display("lower_words = %0d", lower_words);
    $display("wrong_words = %0d", wrong_words);
    $display("valid_shift_ps = %0d", valid_shift);
    $display("releases = %0d", releases);
    $display("release_delay_ps = %0d", release_delay);
    $display("near_edges = %0d", near_edges);
    $display("closest_lead_ps = %0d", closest_lead);
    $display("counter_edges = %0d", counter_edges);
    $display("counter_misses = %0d", counter_misses);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "%0d failures", failures);
    $finish;
  end

endmodule
