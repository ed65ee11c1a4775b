// parameters of a made-up model, for the tests
localparam real A0 = 15261.34693;
localparam real VCM = 0.81;
