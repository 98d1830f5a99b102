// Loop parameters with a line that is not a localparam.
localparam int FINE_MAX = 255;
localparam int TRACK_FRAC_BITS = 10;
localparam TRACK_KP = 16;
localparam int TRACK_KI = 1;
localparam int TRACK_INTEG_MAX = 256;
localparam int MASTER_BLANK_WORDS = 4;
