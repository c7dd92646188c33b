* ----------------------------------------------------------------------------
* urbal_decoder.sp  4-to-16 static decoder with enable
* ----------------------------------------------------------------------------

.subckt urbal_decoder A0 A1 A2 A3 EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDDPG VSS

* ----------------------------------------------------------------------------
* Address complements
* ----------------------------------------------------------------------------
XMPI0     A0B   A0    VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ two predecode inputs
XMNI0     A0B   A0    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ two predecode inputs
XMPI1     A1B   A1    VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ two predecode inputs
XMNI1     A1B   A1    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ two predecode inputs
XMPI2     A2B   A2    VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ two predecode inputs
XMNI2     A2B   A2    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ two predecode inputs
XMPI3     A3B   A3    VDDPG VDDPG sg13_lv_pmos w=0.45u l=0.13u ng=1  $ two predecode inputs
XMNI3     A3B   A3    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ two predecode inputs

* ----------------------------------------------------------------------------
* Predecode P, A1:A0
* ----------------------------------------------------------------------------
XMPPA0    PB0   A1B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPPB0    PB0   A0B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPNA0    PB0   A1B   PS0   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPNB0    PS0   A0B   VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPPD0    P0    PB0   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMPND0    P0    PB0   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMPPA1    PB1   A1B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPPB1    PB1   A0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPNA1    PB1   A1B   PS1   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPNB1    PS1   A0    VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPPD1    P1    PB1   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMPND1    P1    PB1   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMPPA2    PB2   A1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPPB2    PB2   A0B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPNA2    PB2   A1    PS2   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPNB2    PS2   A0B   VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPPD2    P2    PB2   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMPND2    P2    PB2   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMPPA3    PB3   A1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPPB3    PB3   A0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMPNA3    PB3   A1    PS3   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPNB3    PS3   A0    VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMPPD3    P3    PB3   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMPND3    P3    PB3   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

* wire estimate, 80 um along the rows
CWP0      P0    VSS   16f
CWP1      P1    VSS   16f
CWP2      P2    VSS   16f
CWP3      P3    VSS   16f

* ----------------------------------------------------------------------------
* Predecode Q, A3:A2
* ----------------------------------------------------------------------------
XMQPA0    QB0   A3B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQPB0    QB0   A2B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQNA0    QB0   A3B   QS0   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQNB0    QS0   A2B   VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQPD0    Q0    QB0   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMQND0    Q0    QB0   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMQPA1    QB1   A3B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQPB1    QB1   A2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQNA1    QB1   A3B   QS1   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQNB1    QS1   A2    VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQPD1    Q1    QB1   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMQND1    Q1    QB1   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMQPA2    QB2   A3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQPB2    QB2   A2B   VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQNA2    QB2   A3    QS2   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQNB2    QS2   A2B   VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQPD2    Q2    QB2   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMQND2    Q2    QB2   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

XMQPA3    QB3   A3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQPB3    QB3   A2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ parallel pull-up, small
XMQNA3    QB3   A3    QS3   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQNB3    QS3   A2    VSS   VSS   sg13_lv_nmos w=0.45u l=0.13u ng=1  $ two-high stack
XMQPD3    Q3    QB3   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ four row gates and 80 um
XMQND3    Q3    QB3   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ four row gates and 80 um

* wire estimate, 80 um along the rows
CWQ0      Q0    VSS   16f
CWQ1      Q1    VSS   16f
CWQ2      Q2    VSS   16f
CWQ3      Q3    VSS   16f

* ----------------------------------------------------------------------------
* Enable line
* ----------------------------------------------------------------------------
* wire estimate, 80 um along the rows
CWEN      EN    VSS   16f

* ----------------------------------------------------------------------------
* Row gates
* ----------------------------------------------------------------------------
* EN is placed at the top of each NAND3 stack because it switches last,
* after the predecode lines have settled.
XMRPE0    WB0   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP0    WB0   P0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ0    WB0   Q0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE0    WB0   EN    WS0   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP0    WS0   P0    WT0   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ0    WT0   Q0    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP0    WL0   WB0   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON0    WL0   WB0   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE1    WB1   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP1    WB1   P1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ1    WB1   Q0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE1    WB1   EN    WS1   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP1    WS1   P1    WT1   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ1    WT1   Q0    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP1    WL1   WB1   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON1    WL1   WB1   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE2    WB2   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP2    WB2   P2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ2    WB2   Q0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE2    WB2   EN    WS2   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP2    WS2   P2    WT2   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ2    WT2   Q0    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP2    WL2   WB2   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON2    WL2   WB2   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE3    WB3   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP3    WB3   P3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ3    WB3   Q0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE3    WB3   EN    WS3   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP3    WS3   P3    WT3   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ3    WT3   Q0    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP3    WL3   WB3   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON3    WL3   WB3   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE4    WB4   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP4    WB4   P0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ4    WB4   Q1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE4    WB4   EN    WS4   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP4    WS4   P0    WT4   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ4    WT4   Q1    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP4    WL4   WB4   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON4    WL4   WB4   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE5    WB5   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP5    WB5   P1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ5    WB5   Q1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE5    WB5   EN    WS5   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP5    WS5   P1    WT5   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ5    WT5   Q1    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP5    WL5   WB5   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON5    WL5   WB5   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE6    WB6   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP6    WB6   P2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ6    WB6   Q1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE6    WB6   EN    WS6   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP6    WS6   P2    WT6   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ6    WT6   Q1    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP6    WL6   WB6   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON6    WL6   WB6   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE7    WB7   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP7    WB7   P3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ7    WB7   Q1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE7    WB7   EN    WS7   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP7    WS7   P3    WT7   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ7    WT7   Q1    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP7    WL7   WB7   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON7    WL7   WB7   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE8    WB8   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP8    WB8   P0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ8    WB8   Q2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE8    WB8   EN    WS8   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP8    WS8   P0    WT8   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ8    WT8   Q2    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP8    WL8   WB8   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON8    WL8   WB8   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE9    WB9   EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP9    WB9   P1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ9    WB9   Q2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE9    WB9   EN    WS9   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP9    WS9   P1    WT9   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ9    WT9   Q2    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP9    WL9   WB9   VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON9    WL9   WB9   VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE10   WB10  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP10   WB10  P2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ10   WB10  Q2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE10   WB10  EN    WS10  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP10   WS10  P2    WT10  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ10   WT10  Q2    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP10   WL10  WB10  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON10   WL10  WB10  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE11   WB11  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP11   WB11  P3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ11   WB11  Q2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE11   WB11  EN    WS11  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP11   WS11  P3    WT11  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ11   WT11  Q2    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP11   WL11  WB11  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON11   WL11  WB11  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE12   WB12  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP12   WB12  P0    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ12   WB12  Q3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE12   WB12  EN    WS12  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP12   WS12  P0    WT12  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ12   WT12  Q3    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP12   WL12  WB12  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON12   WL12  WB12  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE13   WB13  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP13   WB13  P1    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ13   WB13  Q3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE13   WB13  EN    WS13  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP13   WS13  P1    WT13  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ13   WT13  Q3    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP13   WL13  WB13  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON13   WL13  WB13  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE14   WB14  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP14   WB14  P2    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ14   WB14  Q3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE14   WB14  EN    WS14  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP14   WS14  P2    WT14  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ14   WT14  Q3    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP14   WL14  WB14  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON14   WL14  WB14  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

XMRPE15   WB15  EN    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPP15   WB15  P3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRPQ15   WB15  Q3    VDDPG VDDPG sg13_lv_pmos w=0.30u l=0.13u ng=1  $ small load on shared lines
XMRNE15   WB15  EN    WS15  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNP15   WS15  P3    WT15  VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMRNQ15   WT15  Q3    VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ three-high stack, small line load
XMROP15   WL15  WB15  VDDPG VDDPG sg13_lv_pmos w=0.60u l=0.13u ng=1  $ one driver input
XMRON15   WL15  WB15  VSS   VSS   sg13_lv_nmos w=0.30u l=0.13u ng=1  $ one driver input

.ends urbal_decoder
