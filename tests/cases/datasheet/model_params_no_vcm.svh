// parameters of a made-up model without its mid-rail, for the tests
localparam real A0 = 15261.34693;
