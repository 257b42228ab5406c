* Corner header: the kit's corner libraries (cornerMOSlv, cornerHBT, cornerCAP, cornerRES, cornerDIO:
* the antenna diodes on the fine gate lines).
.lib cornerMOSlv.lib {{MOS}}
.lib cornerHBT.lib {{HBT}}
.lib cornerCAP.lib {{CAP}}
.lib cornerRES.lib {{RES}}
.lib cornerDIO.lib {{DIO}}
.temp {{TEMP}}
