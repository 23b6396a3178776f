// =============================================================================
// thr_adapt.sv  Threshold adaptation and trim refinement
// =============================================================================
module thr_adapt #(
  parameter int Passes      = 8,
  parameter int OpeningMin  = 10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start_adapt,
  input  logic        start_refine,
  input  logic [9:0]  window,
  input  logic        trial_busy,
  input  logic        trial_done,
  input  logic [71:0] ones,
  input  logic [35:0] trim_now,
  output logic        trial_start,
  output logic        code_load,
  output logic [17:0] code_value,
  output logic        trim_load,
  output logic [35:0] trim_value,
  output logic        done,
  output logic [2:0]  threshold_flags,
  output logic [5:0]  slicer_flags,
  output logic [35:0] opening
);

  typedef enum logic [2:0] {Rest, Apply, Wait, Finish, Align} state_t;

  state_t      state;
  logic        refine;
  logic        phase;
  logic        search;
  logic [2:0]  step;
  logic [2:0]  pass;
  logic [5:0]  low          [3];
  logic [5:0]  lower_edge   [3];
  logic [6:0]  twice_centre [6];
  logic [5:0]  width        [6];

  logic [5:0]  middle       [3];
  logic [13:0] count        [3];
  logic [13:0] target       [3];
  logic [13:0] bound        [3];
  logic [13:0] tolerance;
  logic [2:0]  passed;
  logic        applying;
  logic        last_pass;

  logic signed [7:0] difference [3];
  logic        [6:0] correction [3];
  logic signed [7:0] index_0    [3];
  logic signed [7:0] index_180  [3];
  logic        [2:0] aligned;
  logic        [5:0] outside;

  // Trim index 0..62 stands for -31..+31, sign and magnitude in the code.
  function automatic logic [5:0] trim_code(input logic [5:0] index);
    if (index >= 6'd31) trim_code = {1'b0, 5'(index - 6'd31)};
    else trim_code = {1'b1, 5'(6'd31 - index)};
  endfunction

  function automatic logic [5:0] trim_index(input logic [5:0] setting);
    if (setting[5]) trim_index = 6'd31 - 6'(setting[4:0]);
    else trim_index = 6'd31 + 6'(setting[4:0]);
  endfunction

  // ---------------------------------------------------------------------------
  // Shares under test
  // ---------------------------------------------------------------------------

  // The share above LO, MID and HI is 3/4, 1/2 and 1/4. ADAPT adds the two
  // phases and REFINE counts one slicer, with a tolerance of 1/32 of the
  // decisions in both cases.
  assign tolerance = refine ? 14'(window >> 3) : 14'(window >> 2);

  // Each level runs two successive approximations over the 64 codes, as in
  // offset_cal. The codes whose share holds run from the first edge to one
  // below the second.
  always_comb begin
    for (int level = 0; level < 3; level++) begin
      middle[level] = low[level] + 6'((6'd1 << (3'd5 - step)) - 6'd1);
      count[level]  = refine ? 14'(ones[12 * (3 * phase + level) +: 12])
                             : 14'(ones[12 * level +: 12]) + 14'(ones[12 * (3 + level) +: 12]);
      target[level] = refine ? 14'((3 - level) * window) : 14'(2 * (3 - level) * window);
      bound[level]  = search ? target[level] - tolerance - 14'd1 : target[level] + tolerance;
      passed[level] = count[level] <= bound[level];
    end
  end

  // ---------------------------------------------------------------------------
  // Phase alignment
  // ---------------------------------------------------------------------------

  // A centre higher on the 0 degree slicer means more offset there, so its
  // trim index rises and the other falls. Each side takes half the offset
  // difference, about 1.2 mV a half code, which is one trim step of 1.0 to
  // 1.9 mV at SIG.
  always_comb begin
    for (int level = 0; level < 3; level++) begin
      difference[level] = $signed({1'b0, twice_centre[level]}) - $signed({1'b0, twice_centre[3 + level]});
      aligned[level]    = difference[level] >= -8'sd2 && difference[level] <= 8'sd2;
      correction[level] = difference[level] < 0 ? 7'(-difference[level]) : 7'(difference[level]);
      index_0[level]    = $signed({2'b00, trim_index(trim_now[6 * level +: 6])});
      index_180[level]  = $signed({2'b00, trim_index(trim_now[6 * (3 + level) +: 6])});
      if (!aligned[level]) begin
        if (difference[level] > 0) begin
          index_0[level]   = index_0[level]   + $signed({1'b0, correction[level]});
          index_180[level] = index_180[level] - $signed({1'b0, correction[level]});
        end else begin
          index_0[level]   = index_0[level]   - $signed({1'b0, correction[level]});
          index_180[level] = index_180[level] + $signed({1'b0, correction[level]});
        end
      end
      outside[level]     = index_0[level] < 0 || index_0[level] > 62;
      outside[3 + level] = index_180[level] < 0 || index_180[level] > 62;
    end
  end

  // ---------------------------------------------------------------------------
  // Lane outputs
  // ---------------------------------------------------------------------------
  assign applying    = enable && state == Apply && !trial_busy;
  assign last_pass   = 32'(pass) == Passes - 1;
  assign trial_start = applying;
  assign code_load   = applying
                    || (enable && state == Finish && search && !refine)
                    || (enable && state == Align && &aligned);
  assign trim_load   = enable && state == Align && !(&aligned) && !(|outside) && !last_pass;

  // trial codes, ADAPT's midpoints, or the threshold between the two centres
  always_comb begin
    for (int level = 0; level < 3; level++) begin
      case (state)
        Finish:  code_value[6 * level +: 6] = 6'((7'(lower_edge[level]) + 7'(low[level])) >> 1);
        Align:   code_value[6 * level +: 6] = 6'((8'(twice_centre[level]) + 8'(twice_centre[3 + level]) + 8'd2) >> 2);
        default: code_value[6 * level +: 6] = middle[level];
      endcase
      trim_value[6 * level +: 6]       = trim_code(6'(index_0[level]));
      trim_value[6 * (3 + level) +: 6] = trim_code(6'(index_180[level]));
    end
  end

  // The range widths read as the vertical opening.
  always_comb begin
    for (int slicer = 0; slicer < 6; slicer++) begin
      opening[6 * slicer +: 6] = width[slicer];
    end
  end

  // ---------------------------------------------------------------------------
  // Searches
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= Rest;
      refine          <= 1'b0;
      phase           <= 1'b0;
      search          <= 1'b0;
      step            <= '0;
      pass            <= '0;
      done            <= 1'b0;
      threshold_flags <= '0;
      slicer_flags    <= '0;
      for (int level = 0; level < 3; level++) begin
        low[level]        <= '0;
        lower_edge[level] <= '0;
      end
      for (int slicer = 0; slicer < 6; slicer++) begin
        twice_centre[slicer] <= '0;
        width[slicer]        <= '0;
      end
    end else begin
      done <= 1'b0;

      if (!enable) begin
        state <= Rest;
      end else if (start_adapt || start_refine) begin
        state           <= Apply;
        refine          <= start_refine;
        phase           <= 1'b0;
        search          <= 1'b0;
        step            <= '0;
        pass            <= '0;
        threshold_flags <= '0;
        slicer_flags    <= '0;
        for (int level = 0; level < 3; level++) begin
          low[level] <= '0;
        end
      end else begin
        case (state)
          Apply: if (!trial_busy) state <= Wait;

          Wait: begin
            if (trial_done) begin
              for (int level = 0; level < 3; level++) begin
                if (!passed[level]) low[level] <= middle[level] + 6'd1;
              end
              step <= step + 1'b1;
              if (step == 3'd5) state <= Finish;
              else state <= Apply;
            end
          end

          Finish: begin
            step   <= '0;
            search <= !search;
            state  <= Apply;
            for (int level = 0; level < 3; level++) begin
              low[level] <= '0;
            end

            // first edge
            if (!search) begin
              for (int level = 0; level < 3; level++) begin
                lower_edge[level] <= low[level];
              end

            // ADAPT ends, flagging a level with no valid code
            end else if (!refine) begin
              for (int level = 0; level < 3; level++) begin
                threshold_flags[level] <= low[level] <= lower_edge[level];
              end
              done  <= 1'b1;
              state <= Rest;

            // REFINE keeps each slicer's centre and width
            end else begin
              phase <= !phase;
              for (int level = 0; level < 3; level++) begin
                twice_centre[3 * phase + level] <= low[level] > lower_edge[level]
                                                   ? 7'(lower_edge[level]) + 7'(low[level]) - 7'd1
                                                   : 7'(lower_edge[level]) + 7'(low[level]);
                width[3 * phase + level]        <= low[level] > lower_edge[level]
                                                   ? low[level] - lower_edge[level] : 6'd0;
              end
              if (phase) state <= Align;
            end
          end

          Align: begin
            state <= Apply;
            pass  <= pass + 1'b1;

            // threshold between the two centres, and the closed-eye decision
            if (&aligned) begin
              for (int level = 0; level < 3; level++) begin
                threshold_flags[level] <= width[level] < 6'(OpeningMin) || width[3 + level] < 6'(OpeningMin);
              end
              done  <= 1'b1;
              state <= Rest;
            end else if (|outside) begin
              slicer_flags <= outside;
              done         <= 1'b1;
              state        <= Rest;
            end else if (last_pass) begin
              for (int level = 0; level < 3; level++) begin
                slicer_flags[level]     <= !aligned[level];
                slicer_flags[3 + level] <= !aligned[level];
              end
              done  <= 1'b1;
              state <= Rest;
            end
          end

          default: state <= Rest;
        endcase
      end
    end
  end

endmodule
