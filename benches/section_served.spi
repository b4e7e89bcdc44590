* cascade positions served by the drawn section, which today serves all eight
.param first_position=1
.param last_position=8
