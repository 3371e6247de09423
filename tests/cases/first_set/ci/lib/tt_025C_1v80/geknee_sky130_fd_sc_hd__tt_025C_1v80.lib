library ("first_set_case") {
}
