* murquadmix top level: four-path passive I/Q downconversion mixer

.subckt mixer VDD VSS EN CK_P CK_N RF IP IN QP QN

* quadrature LO
xdiv CK_P CK_N EN I IB Q QB VDD VSS divider
xphase I IB Q QB EN P0 P1 P2 P3 VDD VSS phase_gen

* one driver chain a phase
xdrv0 P0 L0B VDD VSS lo_driver
xdrv1 P1 L1B VDD VSS lo_driver
xdrv2 P2 L2B VDD VSS lo_driver
xdrv3 P3 L3B VDD VSS lo_driver

xcore RF L0B L1B L2B L3B B0 B1 B2 B3 VDD VSS switch_core

* baseband, Q = B3 - B1 so that the upper sideband reads as a positive IF
xbias EN VBP VDD VSS bias
xbufi B0 B2 IP IN VBP EN VDD VSS if_buffer
xbufq B3 B1 QP QN VBP EN VDD VSS if_buffer

.ends mixer
