// Clock edge delay for the lock samples

`timescale 1ns / 1ps

// Two dlygate4sd3 cells give about 1.0 ns at tt (0.7 ns ff, 2.0 ns at ss 1.6 V and 100 C), later than the
// detector's 420 ps reset pulse. Keep the cells from being sized or removed in the flow.
module edge_delay (
    input  logic source,
    output logic late
);
    logic middle;

    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 first  (.A(source), .X(middle));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 second (.A(middle), .X(late));
endmodule
