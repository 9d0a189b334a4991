/*
 * Kipin Liberty library @{libname}
 * @{comment}
 */
library ("@{libname}") {
    technology ("@{technology}");
    delay_model : "@{delay_model}";
    bus_naming_style : "@{bus_naming_style}";
    time_unit : "@{time_unit}";
    voltage_unit : "@{voltage_unit}";
    current_unit : "@{current_unit}";
    pulling_resistance_unit : "@{pulling_resistance_unit}";
    leakage_power_unit : "@{leakage_power_unit}";
    capacitive_load_unit (@{cap_unit_scale}, "@{cap_unit_name}");
    input_threshold_pct_rise : @{input_threshold_pct_rise};
    input_threshold_pct_fall : @{input_threshold_pct_fall};
    output_threshold_pct_rise : @{output_threshold_pct_rise};
    output_threshold_pct_fall : @{output_threshold_pct_fall};
    slew_lower_threshold_pct_rise : @{slew_lower_threshold_pct_rise};
    slew_lower_threshold_pct_fall : @{slew_lower_threshold_pct_fall};
    slew_upper_threshold_pct_rise : @{slew_upper_threshold_pct_rise};
    slew_upper_threshold_pct_fall : @{slew_upper_threshold_pct_fall};
    slew_derate_from_library : @{slew_derate_from_library};
    default_inout_pin_cap : @{default_inout_pin_cap};
    default_input_pin_cap : @{default_input_pin_cap};
    default_output_pin_cap : @{default_output_pin_cap};
    default_fanout_load : @{default_fanout_load};
    default_max_transition : @{default_max_transition};
    nom_process : @{nom_process};
    nom_temperature : @{nom_temperature};
    nom_voltage : @{nom_voltage};
    /* corner @{corner}: process section @{process_section} of the model library */
    operating_conditions ("@{corner}") {
        process : @{process};
        temperature : @{temperature};
        voltage : @{voltage};
        tree_type : "@{tree_type}";
    }
    default_operating_conditions : "@{corner}";
@{voltage_maps}
@{templates}
