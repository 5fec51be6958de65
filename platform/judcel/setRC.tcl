# ORFS's detailed placement sources setRC.tcl from the platform folder whatever
# LAYER_PARASITICS_FILE says, so this one reads sky130hd's where it lies.
source $::env(SKY130HD_DIR)/setRC.tcl
