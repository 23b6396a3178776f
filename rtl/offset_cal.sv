// =============================================================================
// offset_cal.sv  Trim search of the six slicers
// =============================================================================
module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  window,
  input  logic        trial_done,
  input  logic [71:0] ones,
  output logic        trial_start,
  output logic        trim_load,
  output logic [35:0] trim_value,
  output logic        done,
  output logic [5:0]  flags
);

  typedef enum logic [1:0] {Rest, Apply, Wait} state_t;

  state_t      state;
  logic        search;
  logic [2:0]  step;
  logic [5:0]  low        [6];
  logic [5:0]  high       [6];
  logic [5:0]  lower_edge [6];
  logic [5:0]  middle     [6];
  logic [5:0]  found      [6];
  logic [5:0]  centre     [6];
  logic [12:0] count      [6];
  logic [6:0]  sum        [6];
  logic [5:0]  passed;
  logic [12:0] ceiling;
  logic [12:0] bottom;

  // Trim index 0..62 stands for -31..+31. The share of ones falls as the
  // index rises, because a positive trim raises the slicer threshold.
  function automatic logic [5:0] trim_code(input logic [5:0] index);
    if (index >= 6'd31) trim_code = {1'b0, 5'(index - 6'd31)};
    else trim_code = {1'b1, 5'(6'd31 - index)};
  endfunction

  // half share, within 1/32 of the decisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ceiling <= '0;
      bottom  <= '0;
    end else begin
      ceiling <= 13'({window, 1'b0}) + 13'(window >> 3);
      bottom  <= 13'({window, 1'b0}) - 13'(window >> 3);
    end
  end

  // Each search finds the first index whose share meets its test, over 64
  // places in six halvings. The first test is a share of at most one half,
  // the second a share below one half, so the indices whose share is one
  // half run from the first edge to one below the second.
  always_comb begin
    for (int slicer = 0; slicer < 6; slicer++) begin
      count[slicer]  = 13'(ones[12 * slicer +: 12]);
      middle[slicer] = 6'((7'(low[slicer]) + 7'(high[slicer])) >> 1);
      passed[slicer] = search ? (count[slicer] < bottom) : (count[slicer] <= ceiling);
      found[slicer]  = passed[slicer] ? middle[slicer] : 6'(middle[slicer] + 1'b1);
      sum[slicer]    = 7'(lower_edge[slicer]) + 7'(found[slicer]);
      centre[slicer] = (sum[slicer] >> 1) > 7'd62 ? 6'd62 : 6'(sum[slicer] >> 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Rest;
      search      <= 1'b0;
      step        <= '0;
      trial_start <= 1'b0;
      trim_load   <= 1'b0;
      trim_value  <= '0;
      done        <= 1'b0;
      flags       <= '0;
      for (int slicer = 0; slicer < 6; slicer++) begin
        low[slicer]        <= '0;
        high[slicer]       <= '0;
        lower_edge[slicer] <= '0;
      end
    end else begin
      trial_start <= 1'b0;
      trim_load   <= 1'b0;
      done        <= 1'b0;

      if (start) begin
        state  <= Apply;
        search <= 1'b0;
        step   <= '0;
        flags  <= '0;
        for (int slicer = 0; slicer < 6; slicer++) begin
          low[slicer]  <= 6'd0;
          high[slicer] <= 6'd63;
        end
      end else begin
        case (state)
          Apply: begin
            for (int slicer = 0; slicer < 6; slicer++) begin
              trim_value[6 * slicer +: 6] <= trim_code(middle[slicer]);
            end
            trim_load   <= 1'b1;
            trial_start <= 1'b1;
            state       <= Wait;
          end

          Wait: begin
            if (trial_done) begin
              step  <= step + 1'b1;
              state <= Apply;
              for (int slicer = 0; slicer < 6; slicer++) begin
                if (passed[slicer]) high[slicer] <= middle[slicer];
                else low[slicer] <= found[slicer];
              end

              // second search
              if (step == 3'd5 && !search) begin
                step   <= '0;
                search <= 1'b1;
                for (int slicer = 0; slicer < 6; slicer++) begin
                  lower_edge[slicer] <= found[slicer];
                  low[slicer]        <= 6'd0;
                  high[slicer]       <= 6'd63;
                end
              end

              // trim midway, an edge at either end flags the slicer
              if (step == 3'd5 && search) begin
                for (int slicer = 0; slicer < 6; slicer++) begin
                  trim_value[6 * slicer +: 6] <= trim_code(centre[slicer]);
                  flags[slicer] <= lower_edge[slicer] == 6'd0 || lower_edge[slicer] == 6'd63
                                   || found[slicer] == 6'd0 || found[slicer] == 6'd63;
                end
                trim_load <= 1'b1;
                done      <= 1'b1;
                state     <= Rest;
              end
            end
          end

          default: state <= Rest;
        endcase
      end
    end
  end

endmodule
