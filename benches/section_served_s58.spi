* cascade positions 5 to 8, served by the drawn hohtap_section_s58
.param first_position=5
.param last_position=8
.param section_variant=58
