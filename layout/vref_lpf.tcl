# VREF has a track between ground tracks
row [list \
    XMP7 pfet_01v8_lvt 0.42 20 1 {VREF VH VH VH} \
    XMN6 nfet_03v3_nvt 720 0.9 24 {VSS VREF VSS VSS} \
] {shields {VSS VREF VSS VH VSS}}
