library (domino) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (DRAND2_DOM_X1) {
    area : 25.4016;
    pin (A_T) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A_F) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_T) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B_F) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y_T) {
      direction : output;
      function : "EN&A_T&B_T";
      timing () {
        related_pin : "A_T";
        when : "EN&B_T";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
      timing () {
        related_pin : "B_T";
        when : "EN&A_T";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        when : "A_T&B_T";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      function : "EN&(A_F|B_F)";
      timing () {
        related_pin : "A_F";
        when : "EN&!B_F";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.511, 0.512, 0.513", \
            "0.521, 0.522, 0.523", \
            "0.531, 0.532, 0.533" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
      timing () {
        related_pin : "B_F";
        when : "EN&!A_F";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.611, 0.612, 0.613", \
            "0.621, 0.622, 0.623", \
            "0.631, 0.632, 0.633" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        when : "A_F&!B_F";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.333" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        when : "!A_F&B_F";
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.711, 0.712, 0.713", \
            "0.721, 0.722, 0.723", \
            "0.731, 0.732, 0.733" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.1, 0.2");
          index_2 ("0.004, 0.012, 0.03");
          values ( \
            "0.811, 0.812, 0.813", \
            "0.821, 0.822, 0.823", \
            "0.831, 0.832, 0.833" \
          );
        }
      }
    }
  }
}
