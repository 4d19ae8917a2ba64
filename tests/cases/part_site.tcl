hv::begin part_site 1.445
hv::rails
