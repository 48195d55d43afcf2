* {{ name }}
.subckt {{ name }} {{ ports | join(" ") }}
xquad cp cn vp vn lo_p lo_n vbody vdd vss {{ quad }}
xres rf_p cp rf_n cn vss cp vss cn vss {{ resistors }}
.ends {{ name }}
