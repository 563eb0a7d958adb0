* estimated wire loads of vref_buffer, from the route length of each net in a block of about 4000 um2 at 0.1 fF/um

* pins
cwire_vref VREF VSS 4f
cwire_sense sense VSS 4f
cwire_vrefbuf VREFBUF VSS 5f
cwire_bufen_level bufen_level VSS 2f
cwire_restart restart VSS 2f
cwire_pbias pbias VSS 3f

* enable logic
cwire_bufenb bufenb VSS 1.5f
cwire_en en VSS 2f
cwire_ne5 ne5 VSS 0.5f
cwire_enb enb VSS 6f

* bias
cwire_nleg nleg VSS 1f
cwire_nb nb VSS 4f

* input pair and tail
cwire_n1 n1 VSS 1f
cwire_n2 n2 VSS 1f
cwire_tail tail VSS 2f

* cascodes, mirror and output stage
cwire_pm pm VSS 2f
cwire_vc vc VSS 2f
cwire_nvc nvc VSS 1f
cwire_g g VSS 3f
cwire_nh nh VSS 1f
