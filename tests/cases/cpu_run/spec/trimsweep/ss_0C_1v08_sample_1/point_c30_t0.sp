* point
