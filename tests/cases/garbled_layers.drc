activ_drw = get_polygons(1, 0)
cont_drw = get_polygons(6, 0)
metal1_drw = get_poly
