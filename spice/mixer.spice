* murquadmix top level: four-path passive I/Q downconversion mixer

.subckt mixer VDD VSS EN CK_P CK_N RF IP IN QP QN

* quadrature LO
xdiv CK_P CK_N EN I IB Q QB VDD VSS divider
xphase I IB Q QB EN P0 P1 P2 P3 VDD VSS phase_gen
xloroutes I IB Q QB P0 P1 P2 P3 VSS lo_routes

* one driver chain a phase
xdrv0 P0 L0B VDD VSS lo_driver
xdrv1 P1 L1B VDD VSS lo_driver
xdrv2 P2 L2B VDD VSS lo_driver
xdrv3 P3 L3B VDD VSS lo_driver

xcore RF L0B L1B L2B L3B B0 B1 B2 B3 VDD VSS switch_core
xroutes L0B L1B L2B L3B B0 B1 B2 B3 VSS routes

* baseband, Q = B3 - B1 so that the upper sideband reads as a positive IF
xbias EN VBP VDD VSS bias
xbufi B0 B2 IP IN VBP EN VDD VSS if_buffer
xbufq B3 B1 QP QN VBP EN VDD VSS if_buffer

.ends mixer

* routes between the drawn LO cells, whose placement at the top level is not drawn yet:
* divider to phase_gen (each output to two NOR inputs), phase_gen to each driver
.subckt lo_routes I IB Q QB P0 P1 P2 P3 VSS
cwire_i I VSS 10f
cwire_ib IB VSS 10f
cwire_q Q VSS 10f
cwire_qb QB VSS 10f
cwire_p0 P0 VSS 20f
cwire_p1 P1 VSS 20f
cwire_p2 P2 VSS 20f
cwire_p3 P3 VSS 20f
.ends lo_routes

* routes between blocks that are not drawn yet: driver to core, core to buffer
* (a subcircuit of its own, so that the model bench loads the core and buffers alike)
.subckt routes L0B L1B L2B L3B B0 B1 B2 B3 VSS
cwire_l0b L0B VSS 30f
cwire_l1b L1B VSS 30f
cwire_l2b L2B VSS 30f
cwire_l3b L3B VSS 30f
cwire_b0 B0 VSS 20f
cwire_b1 B1 VSS 20f
cwire_b2 B2 VSS 20f
cwire_b3 B3 VSS 20f
.ends routes
