* cascade positions 3 and 4, served by the drawn hohtap_section_s34
.param first_position=3
.param last_position=4
.param section_variant=34
