// integral-code step from band b to band b + 1 in fine lsbs, entry 31 unused.
// These values assume a 4:1 tuning ratio and 0.12 % a fine lsb, and must be
// replaced by the dco bench's.
function automatic logic [7:0] band_step(input logic [4:0] band_index);
  case (band_index)
    5'd0: band_step = 8'd77;
    5'd1: band_step = 8'd71;
    5'd2: band_step = 8'd65;
    5'd3: band_step = 8'd60;
    5'd4: band_step = 8'd56;
    5'd5: band_step = 8'd53;
    5'd6: band_step = 8'd50;
    5'd7: band_step = 8'd47;
    5'd8: band_step = 8'd44;
    5'd9: band_step = 8'd42;
    5'd10: band_step = 8'd40;
    5'd11: band_step = 8'd38;
    5'd12: band_step = 8'd37;
    5'd13: band_step = 8'd35;
    5'd14: band_step = 8'd34;
    5'd15: band_step = 8'd32;
    5'd16: band_step = 8'd31;
    5'd17: band_step = 8'd30;
    5'd18: band_step = 8'd29;
    5'd19: band_step = 8'd28;
    5'd20: band_step = 8'd27;
    5'd21: band_step = 8'd26;
    5'd22: band_step = 8'd25;
    5'd23: band_step = 8'd25;
    5'd24: band_step = 8'd24;
    5'd25: band_step = 8'd23;
    5'd26: band_step = 8'd23;
    5'd27: band_step = 8'd22;
    5'd28: band_step = 8'd21;
    5'd29: band_step = 8'd21;
    5'd30: band_step = 8'd20;
    5'd31: band_step = 8'd20;
  endcase
endfunction
