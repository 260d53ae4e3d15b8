* ============================================================================
* nukar_testbench.spice  --  sensor, pipeline load and channel supplies
* ============================================================================

.include benches/nukar_supply.spice
.include benches/nukar_sensor.spice
.include benches/nukar_pipeline.spice
