* murquadmix eight-path top level: harmonic-rejection passive I/Q downconversion mixer

.subckt mixer8 VDD VSS EN CK_P CK_N RF IP IN QP QN

* eight LO phases, 45 degrees apart
xdiv CK_P CK_N EN S0 S1 S2 S3 S0B S1B S2B S3B VDD VSS divider4
xphase S0 S1 S2 S3 S0B S1B S2B S3B EN P0 P1 P2 P3 P4 P5 P6 P7 VDD VSS phase_gen8
xloroutes S0 S1 S2 S3 S0B S1B S2B S3B P0 P1 P2 P3 P4 P5 P6 P7 VSS lo_routes8

* one driver chain a phase
xdrv0 P0 L0B VDD VSS lo_driver8
xdrv1 P1 L1B VDD VSS lo_driver8
xdrv2 P2 L2B VDD VSS lo_driver8
xdrv3 P3 L3B VDD VSS lo_driver8
xdrv4 P4 L4B VDD VSS lo_driver8
xdrv5 P5 L5B VDD VSS lo_driver8
xdrv6 P6 L6B VDD VSS lo_driver8
xdrv7 P7 L7B VDD VSS lo_driver8

xcore RF L0B L1B L2B L3B L4B L5B L6B L7B B0 B1 B2 B3 B4 B5 B6 B7 VDD VSS switch_core8
xroutes L0B L1B L2B L3B L4B L5B L6B L7B B0 B1 B2 B3 B4 B5 B6 B7 VSS routes8

* combiners, inputs 1 and 3 of weight 5, input 2 of weight 7
* I = 5 (B7 - B3) + 7 (B0 - B4) + 5 (B1 - B5)
* Q = 5 (B5 - B1) + 7 (B6 - B2) + 5 (B7 - B3), so that the upper sideband reads as a positive IF
xbias EN VBP VDD VSS bias
xbufi B7 B3 B0 B4 B1 B5 IP IN VBP EN VDD VSS hr_buffer
xbufq B5 B1 B6 B2 B7 B3 QP QN VBP EN VDD VSS hr_buffer
xdecap VDD VSS decap

.ends mixer8

* routes between cells, estimated until the top level is drawn: each divider output to two NOR inputs,
* each phase to its driver
.subckt lo_routes8 S0 S1 S2 S3 S0B S1B S2B S3B P0 P1 P2 P3 P4 P5 P6 P7 VSS
cwire_s0 S0 VSS 10f
cwire_s1 S1 VSS 10f
cwire_s2 S2 VSS 10f
cwire_s3 S3 VSS 10f
cwire_s0b S0B VSS 10f
cwire_s1b S1B VSS 10f
cwire_s2b S2B VSS 10f
cwire_s3b S3B VSS 10f
cwire_p0 P0 VSS 20f
cwire_p1 P1 VSS 20f
cwire_p2 P2 VSS 20f
cwire_p3 P3 VSS 20f
cwire_p4 P4 VSS 20f
cwire_p5 P5 VSS 20f
cwire_p6 P6 VSS 20f
cwire_p7 P7 VSS 20f
.ends lo_routes8

* driver to core, and core to combiners: an odd capacitor reaches both combiners, an even one only its own
.subckt routes8 L0B L1B L2B L3B L4B L5B L6B L7B B0 B1 B2 B3 B4 B5 B6 B7 VSS
cwire_l0b L0B VSS 30f
cwire_l1b L1B VSS 30f
cwire_l2b L2B VSS 30f
cwire_l3b L3B VSS 30f
cwire_l4b L4B VSS 30f
cwire_l5b L5B VSS 30f
cwire_l6b L6B VSS 30f
cwire_l7b L7B VSS 30f
cwire_b0 B0 VSS 20f
cwire_b1 B1 VSS 30f
cwire_b2 B2 VSS 20f
cwire_b3 B3 VSS 30f
cwire_b4 B4 VSS 20f
cwire_b5 B5 VSS 30f
cwire_b6 B6 VSS 20f
cwire_b7 B7 VSS 30f
.ends routes8
