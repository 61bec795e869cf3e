* array_core of the offsets table tests, read only for its digest
