# A tail alone: a block with no input device.
set ports {tail bias vss}
set devices {
    ntail {d tail g bias s vss b vss}
}
