* ----------------------------------------------------------------------------
* urbal_core.sp  array with precharge and sense
* ----------------------------------------------------------------------------

.subckt urbal_core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13
+ BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11
+ BLB12 BLB13 BLB14 BLB15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PCH_B SO0 SO1 SO2 SO3 SO4 SO5
+ SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15 VDDA VSS

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13
+ BLB14 BLB15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11
+ RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDA VSS urbal_array

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------
XPCH0  PCH_B RBL0  VDDA urbal_precharge
XPCH1  PCH_B RBL1  VDDA urbal_precharge
XPCH2  PCH_B RBL2  VDDA urbal_precharge
XPCH3  PCH_B RBL3  VDDA urbal_precharge
XPCH4  PCH_B RBL4  VDDA urbal_precharge
XPCH5  PCH_B RBL5  VDDA urbal_precharge
XPCH6  PCH_B RBL6  VDDA urbal_precharge
XPCH7  PCH_B RBL7  VDDA urbal_precharge
XPCH8  PCH_B RBL8  VDDA urbal_precharge
XPCH9  PCH_B RBL9  VDDA urbal_precharge
XPCH10 PCH_B RBL10 VDDA urbal_precharge
XPCH11 PCH_B RBL11 VDDA urbal_precharge
XPCH12 PCH_B RBL12 VDDA urbal_precharge
XPCH13 PCH_B RBL13 VDDA urbal_precharge
XPCH14 PCH_B RBL14 VDDA urbal_precharge
XPCH15 PCH_B RBL15 VDDA urbal_precharge

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
XSENSE0  RBL0  SO0  VDDA VSS urbal_sense
XSENSE1  RBL1  SO1  VDDA VSS urbal_sense
XSENSE2  RBL2  SO2  VDDA VSS urbal_sense
XSENSE3  RBL3  SO3  VDDA VSS urbal_sense
XSENSE4  RBL4  SO4  VDDA VSS urbal_sense
XSENSE5  RBL5  SO5  VDDA VSS urbal_sense
XSENSE6  RBL6  SO6  VDDA VSS urbal_sense
XSENSE7  RBL7  SO7  VDDA VSS urbal_sense
XSENSE8  RBL8  SO8  VDDA VSS urbal_sense
XSENSE9  RBL9  SO9  VDDA VSS urbal_sense
XSENSE10 RBL10 SO10 VDDA VSS urbal_sense
XSENSE11 RBL11 SO11 VDDA VSS urbal_sense
XSENSE12 RBL12 SO12 VDDA VSS urbal_sense
XSENSE13 RBL13 SO13 VDDA VSS urbal_sense
XSENSE14 RBL14 SO14 VDDA VSS urbal_sense
XSENSE15 RBL15 SO15 VDDA VSS urbal_sense

.ends urbal_core
