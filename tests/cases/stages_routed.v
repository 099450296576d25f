// Written by hand for tests/test_count_pass_stages.py in the form OpenROAD writes after routing
module stages_routed (a,
    b,
    ci,
    s,
    co);
 input [1:0] a;
 input [1:0] b;
 input ci;
 output [1:0] s;
 output co;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire \carry_in[1] ;
 wire \u_add[0].co ;

 sg13g2_inv_1 _10_ (.A(a[0]),
    .Y(_00_));
 sg13g2_inv_1 _11_ (.A(b[0]),
    .Y(_01_));
 sg13g2_inv_1 _12_ (.A(ci),
    .Y(_02_));
 sg13g2_inv_1 _13_ (.A(a[1]),
    .Y(_03_));
 sg13g2_inv_1 _14_ (.A(b[1]),
    .Y(_04_));
 bagel_fa14_1 \u_add[0]  (.A(_00_),
    .B(_01_),
    .CI(_02_),
    .CO(\u_add[0].co ),
    .S(s[0]));
 bagel_fa14_1 \u_add[1]  (.A(_03_),
    .B(_04_),
    .CI(\carry_in[1] ),
    .CO(co),
    .S(s[1]));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_fill_2 FILLER_1_0 (.VDD(VDD), .VSS(VSS));
 assign \carry_in[1]  = \u_add[0].co ;
endmodule
