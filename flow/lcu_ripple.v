// Ripple carry for the flow's adders

// The clock runs at 1 MHz, so every adder takes a ripple carry, the smallest
// form, in place of the flow's default Kogge-Stone prefix tree
(* techmap_celltype = "$lcu" *)
module _70_lcu_ripple (P, G, CI, CO);
  parameter WIDTH = 2;

  (* force_downto *)
  input [WIDTH-1:0] P, G;
  input CI;

  (* force_downto *)
  output [WIDTH-1:0] CO;

  genvar i;

  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : stage
      if (i == 0) begin : first
        assign CO[i] = G[i] | (P[i] & CI);
      end else begin : next
        assign CO[i] = G[i] | (P[i] & CO[i-1]);
      end
    end
  endgenerate
endmodule
