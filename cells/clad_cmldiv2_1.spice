* clad_cmldiv2_1: static CML master-slave divide-by-2 with full-swing I and Q

.subckt clad_cmldiv2_1 I Q CLK IB VDD VSS
* bias mirror, the unit that the tails copy
XMB IB IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
* bias detector: OFF rises and IB is held at VSS while no current enters IB
XMD OFF IB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMPL OFF VSS VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMOFF IB OFF VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMPON ON OFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNON ON OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* clock phases from two cross-coupled NAND gates, so that a phase rises before the other falls
XCN CLKN CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XCP CLKN CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XPU1 CLKP CLKN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XPU2 CLKP CLKB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XPD1 CLKP CLKN PS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
XPD2 PS CLKB VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
XBU1 CLKB CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XBU2 CLKB CLKP VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XBD1 CLKB CLK BS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
XBD2 BS CLKP VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=1 m=1
* master latch, transparent while CLK is high
XRM1 VDD MP VDD rhigh w=0.5e-6 l=3.2e-6
XRM2 VDD MN VDD rhigh w=0.5e-6 l=3.2e-6
XMT1 MT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XMT2 MT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XMK1 MA CLKP MT VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMK2 MH CLKB MT VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMI1 MN SN MA VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMI2 MP SP MA VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMX1 MN MP MH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMX2 MN MP MH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMX3 MP MN MH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMX4 MP MN MH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* slave latch, transparent while CLK is low
XRS1 VDD SP VDD rhigh w=0.5e-6 l=3.2e-6
XRS2 VDD SN VDD rhigh w=0.5e-6 l=3.2e-6
XST1 ST IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XST2 ST IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XSK1 SA CLKB ST VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSK2 SH CLKP ST VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSI1 SN MP SA VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSI2 SP MN SA VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSX1 SN SP SH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSX2 SN SP SH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSX3 SP SN SH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XSX4 SP SN SH VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* converter from the master latch to I, pulled high while the bias is off
XIT1 IT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XIT2 IT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XIT3 IT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XIN1 IM MN IT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIN2 IO MP IT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIP1 IM IM VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XIP2 IO IM VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XIU1 IM ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XIU2 IO ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XIPO I IO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XINO I IO VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* converter from the slave latch to Q
XQT1 QT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XQT2 QT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XQT3 QT IB VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1
XQN1 QM SN QT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQN2 QO SP QT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XQP1 QM QM VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XQP2 QO QM VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XQU1 QM ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XQU2 QO ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XQPO Q QO VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XQNO Q QO VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
.ends
