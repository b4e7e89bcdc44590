* cascade positions 1 and 2, served by the drawn hohtap_section_s12
.param first_position=1
.param last_position=2
.param section_variant=12
