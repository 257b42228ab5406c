* Corner header: the kit's corner libraries (cornerMOSlv, cornerHBT, cornerCAP, cornerRES).
.lib cornerMOSlv.lib {{MOS}}
.lib cornerHBT.lib {{HBT}}
.lib cornerCAP.lib {{CAP}}
.lib cornerRES.lib {{RES}}
.temp {{TEMP}}
